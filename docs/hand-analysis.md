# Hand analysis: blockade-ref tile (milestone 1)

These are the numbers behind the first design and behind the limits in `spec/spec.toml`. There are
two kinds of number here. **[sim]** means measured with ngspice 45 on this machine. The line says
which deck in `docs/hand/`, which corner and what the deck printed. **[hand]** means derived by
equation only, not measured.

Kit: `$PDK_ROOT/sky130A` with `PDK_ROOT=/opt/pdk`. Models: `libs.tech/combined/sky130.lib.spice`.
Each run folder has a copy of `libs.tech/combined/spinit` as `.spiceinit`, and scale = 1e-6. Corners
are named by what they measure: `sf` = fast NMOS / slow PMOS for g5v0d10v5 (see
`../shared/notes/sky130-flow.md`), and `fs` = slow NMOS / fast PMOS. Scratch runs go in
`build/hand/` (not committed).

Kit parameters used:

| Parameter | Value | Kit file |
|---|---|---|
| nfet_g5v0d10v5 `toxe` (nhv_model) | 1.16e-8 m, `epsrox` 3.9 → Cox = 3.9·8.854e-12/11.6e-9 = **2.98 fF/um²** | `libs.tech/combined/continuous/models_fet.spice` (subckt at line 15382; `toxe` in every nhv_model bin) |
| nfet_g5v0d10v5 bin `wmax` | 1.01e-3 m (1010 um) | same file, `nhv_model.*` |
| res_xhigh_po sheet resistance | `sw_sky130_fd_pr__res_xhigh_po_rs` = **2000 Ω/sq**, process sigma 4 % (`GAUSS(0,0.04,1)`) | `libs.tech/combined/continuous/parameters_res_nom.spice` line 18 |
| res_xhigh_po body | rbody = rs·(l−0.0592)/(w−0.056−0.0672·max(0.69−w,0)); head = 188.2/(weff+1.41) Ω at each end; tc1 = −1.47e-3−5e-7·rs = **−2.47e-3 /K**, tc2 = 2.7e-6 | `libs.tech/combined/continuous/models_resistors.spice` lines 161–199 |
| → 0.35 um wide | weff = 0.271 um → **7.38 kΩ per um of length**, plus 2 × 112 Ω heads | derived from the two rows above |
| → 0.69 / 1.41 um wide | 3.15 / 1.48 kΩ per um, heads 2 × 92 / 2 × 68 Ω | derived |
| xhigh_po mismatch coefficient | `sw_mm_sky130_fd_pr__res_xhigh_po` = 4.64e-2 (÷√(w·l·mult)) | `libs.tech/combined/continuous/models_global.spice` line 82 |
| g5v0d10v5 ratings | 5 V gate, 10.5 V drain | `libs.tech/xschem/sky130_fd_pr/README.md` (flow notes) |
| Mismatch sigmas (flow notes) | pnp W3p40 dVbe 0.10 mV; nfet_g5v0d10v5 4/1 dId/Id 1.7 %; res_xhigh_po 0.35x10 about 2.5 % | `../shared/notes/sky130-flow.md` |

**Simulator finding for every block (the netlist writers must follow it).** If one
`sky130_fd_pr__nfet_g5v0d10v5` instance has a total `w` above the model bin's `wmax` (1010 um),
ngspice fails. The failure holds whatever `nf` is. Seen here:
- clamp NMOS as `w=4400 nf=88` or `w=4400 nf=1`: transient stuck at a timestep of about 1e-15 s, and
  a "timestep too small" abort (build/hand/A/f2, f3);
- in another run: "could not find a valid modelname".

Written as `w=50 nf=1 m=88` it simulates normally (build/hand/A/f1), and so does `w=800 nf=16`.
The netlist writer (`blockade/spice.py`, `Subckt.mos`) therefore splits any device wider than 1000 um
into parallel instances of at most 1000 um each (the default clamp NMOS is written as 5 instances,
18+18+18+17+17 fingers); netgen merges parallel devices, and LVS of the default clamp matches uniquely
with no property errors against the split reference.

---

## 1. Stress source models

| Model | Circuit | Peak current | Time scale |
|---|---|---|---|
| HBM | 100 pF charged to V, 1.5 kΩ series | Ipk = V/1.5 kΩ = **0.667 A per kV** → 2 kV: **1.33 A**; 4 kV: 2.67 A | decay τ = 1.5 kΩ·100 pF = **150 ns**; 5τ = 750 ns |
| MM | 200 pF, 0 Ω, about 0.75 uH | into a low-ohm load: Ipk ≈ V/√(L/C) = V/61.2 Ω = **16.3 mA per V** → 100 V: **1.63 A**; 200 V: 3.27 A; 400 V: 6.5 A | ringing period 2π√(LC) = **77 ns**, damped by the DUT |
| TLP | 50 Ω source, 100 ns, 10 ns rise | I = (Vs − Vdut)/50 Ω; 1.33 A into a 4.2 V clamp needs Vs = 70.5 V | 100 ns flat top |

**Bench waveform (the brief's "100 ns pulses with 10 ns rise").**
- TLP: a PWL source of 0 → Vs in 10 ns, held 100 ns, down in 10 ns, behind 50 Ω.
- HBM: a 0 → V step with a 10 ns edge into 100 pF in series with 1.5 kΩ. By superposition this equals
  a precharged 100 pF discharging: current rises in 10 ns and decays with τ = 150 ns. See
  `docs/hand/clamp_stress.cir`.

**Levels we claim in simulation.**

| Stress | Level | Peak current |
|---|---|---|
| HBM | **2 kV** | 1.33 A |
| TLP | **1.33 A** | 1.33 A |
| ND-mode MM | **100 V** | 1.63 A, first peak |

All are applied at 27 °C, in both polarities, at every corner.

Reasons:
1. 2 kV HBM is the commercial baseline in paper 000: its product had 2 kV HBM, yet failed ND-mode MM
   at 100–200 V.
2. Paper 000 reaches 4 kV HBM / 400 V MM with pad-level I/O cells and big clamps in a 0.35 um
   process. Measured It2 there is 3.5 A. None of that fits in our tile:
   - a clamp that holds 2.67 A below 4.5 V needs about 8800 um of L = 1 um NMOS, about 0.02 mm² per
     clamp, two of them 0.04 mm² out of 0.06 mm²;
   - 6.5 A (400 V MM) is out of reach.
3. The models have no snapback, no second breakdown and no thermal failure. A claim far above the
   level where the clamp still conducts in MOS mode cannot be backed by simulation anyway.
4. 1.33 A TLP (100 ns) is the usual TLP equivalent of 2 kV HBM (I_HBM,pk ≈ I_TLP).
5. ND-mode MM at 100 V gives 1.63 A. That is the level at which paper 000's product failed, and the
   current is close to the HBM level, so the same clamps carry it.

ND mode in our tile: a negative zap on the driver domain (VDD1 = 1.8 V side, or its I/O node), with
VDD2 (3.3 V domain) grounded and the other rails floating. Current returns through clamp 2's body
diode, the VSS diode pair and clamp 1.

The stress benches run at 27 °C, because ESD qualification (HBM/MM/TLP) is a room-temperature test.
At ss/125 °C the measured TLP rail was 4.78 V (B sizing, build/hand/B). That is still under 5 V, but
with only 0.2 V margin.

## 2. Power-rail clamp

Topology (fixed by the brief and the netlist writer):
- an xhigh_po detector resistor from VDD to `det`;
- an nfet_g5v0d10v5 MOS capacitor from `det` to VSS;
- 3 inverters;
- a clamp NMOS from VDD to VSS.

### 2.1 Detector RC [hand, checked by sim]

There are four conditions on τ = R·C.
1. **ESD edge (10 ns):** τ ≫ 10 ns, so `det` stays low and the clamp turns on.
2. **On-time ≥ 5·τ_HBM = 750 ns:** on a rail step, the clamp stays on until `det` reaches the first
   inverter's trip point, t_on ≈ τ·ln(V/(V−V_trip)), with a lower V_trip at 1.62 V. So τ ≥ about
   1.5 us, and more for the 1.8 V domain.
3. **Power-up (1 ms ramp):** `det` lags VDD by τ·dV/dt = τ × 3.6 mV/us. That is 10 mV at τ = 2.7 us,
   far below any trip point. The limit is not τ. It is whether the chain holds the clamp gate low at
   VDD ≈ Vth, and the simulation checks that.
4. **EFT pulse (5 ns rise, 50 ns):** the clamp fires on the edge. With no latch, it releases once VDD
   falls back below `det` + trip, after at most t_on ≈ 1.6 us, well inside 10 us. So τ ≤ about 5 us
   keeps recovery short.

The window is 1.5 us ≤ τ ≤ 5 us. **Chosen: τ ≈ 2.7 us.**
- **R:** 8 × 45 um of xhigh_po 0.35: 8 × (2000 × 44.94/0.2712 + 224) = **2.65 MΩ**.
- **C:** 4 fingers × 10 um × 8.5 um = 340 um² × 2.98 fF/um² = **1.01 pF** in inversion. It is smaller
  below Vth, so `det` rises faster at first.
- **Temperature:** the resistor's TC (−2.47e-3/K) makes R about 24 % lower at 125 °C.

**Area-optimal split [hand].**
- Resistor: about 1.6e-4 um²/Ω, for a 0.35 um line on about a 1.2 um pitch.
- Capacitor: 3.4e2 um²/pF.
- For a fixed τ the optimum is R ≈ √(b·τ/a) ≈ 2 MΩ against C ≈ 1 pF. The chosen values sit at that
  optimum, about 450 + 340 um².

### 2.2 Clamp NMOS width [sim]

Deck `docs/hand/dev_iv.cir`: W = 10 um, L = 0.5 um, Id/W. Under stress the chain drives the gate to
the rail, so Vgs = Vds.

| corner | T (°C) | Id/um at 4 V | 4.5 V | 5 V |
|---|---|---|---|---|
| tt | 27 | 0.450 mA | 0.531 | 0.614 |
| ss | 27 | 0.431 | 0.511 | 0.592 |
| fs (slow N) | 27 | 0.430 | 0.511 | 0.593 |
| ss | 125 | 0.370 | 0.439 | 0.510 |
| sf (fast N) | 27 | 0.469 | 0.551 | 0.634 |

The device is velocity-saturated, so the corner spread is only ±5 %.

Leakage sets L. Deck `docs/hand/dev_l.cir`, Vds = 3.6 V, per um:

| L (um) | Ion at 4.5 V: tt / ss, 27 °C | Ioff, sf 85 °C | Ioff, sf 125 °C | Ioff, tt 27 °C |
|---|---|---|---|---|
| 0.5 | 0.531 / 0.511 mA | 152 pA | 744 pA | 1.31 pA |
| 0.8 | 0.399 / 0.388 mA | 21.6 pA | 113 pA | 0.56 pA |
| 1.0 | 0.353 / 0.344 mA | 12.1 pA | 62.8 pA | 0.49 pA |

Width from the peak current [hand]:
- At L = 0.5 um, 1.33 A at ≤ 4.5 V needs W ≈ 2600 um. The leakage at sf 85 °C is then
  2600 × 152 pA = 0.40 uA, which fails 100 nA.
- At L = 1.0 um, W = 1.33 A / 0.344 mA ≈ 3870 um at 4.5 V (ss, 27 °C). **Chosen: 88 fingers × 50 um
  = 4400 um at L = 1.0 um.** Expected rail about 4.2 V at 1.33 A, and leakage 4400 × 12.1 pA = 53 nA
  at sf 85 °C.
- The rail target is ≤ 4.5 V in the schematic against the 5 V gate rating. That leaves about 0.5 V
  for bus and contact resistance in the extracted view (0.4 Ω at 1.33 A).
- Current density is 1.33 A / 4400 um = **0.30 mA/um**.
  - The kit gives no failure current for MOS-mode conduction, so the 2 mA/um limit of
    `clamp_finger_current` is a design rule, not a measurement.

### 2.3 Inverter chain [hand + sim]

**Load.** The clamp gate is 4400 × 1.0 × 2.98 fF ≈ **13 pF** plus overlap. The last PMOS must pull it
to the rail well inside the 10 ns edge.
- At |Vgs| = 4.5 V, pfet_g5v0d10v5 gives 0.27–0.33 mA/um [sim, `docs/hand/ls_drive.cir`, all
  corners].
- So 384 um delivers about 100 mA, and 13 pF × 4 V / 100 mA ≈ 0.5 ns.

**Sizing.** Taper 4 and 3 stages: (8/24), (32/96), (128/384) um at L = 0.5 um, with wp/wn = 3 for a
mid-rail trip point. The first stage loads `det` with only about 50 fF, against 1 pF.

**Measured [sim, `docs/hand/clamp_stress.cir`, 27 °C].** The chain size matters in the first
nanosecond of the HBM edge. There the 1.5 kΩ source at 200 V/ns charges the bare rail before the
chain has turned on, and the rail peaks at 0.36–0.39 ns.

| Sizing | Last stage | HBM rail peak, tt / ss |
|---|---|---|
| A | 80/256 um (inv_wn 5, inv_wp 16) | 4.72 / **4.95 V** |
| B, C (chosen) | 128/384 um (inv_wn 8, inv_wp 24) | 4.11 / 4.13 V |

### 2.4 Static leakage [sim]

Deck `docs/hand/clamp_powerup.cir`: `op` of the whole generated clamp on a DC source. Final sizing C
for both instances:

| corner | 27 °C | 85 °C | 125 °C |
|---|---|---|---|
| tt, 3.6 V | 0.95 nA | 18.6 nA | 108 nA |
| sf, 3.6 V | 2.43 nA | **57.1 nA** | 305 nA |
| ss, 3.6 V | 0.66 nA | 11.1 nA | 67 nA |
| sf, 1.98 V | 2.12 nA | 51.1 nA | 276 nA |

(The tt and ss rows were measured with sizing B, which has the same transistors as C; only the
resistor is shorter.)

- The 100 nA row holds at 27 and 85 °C at every corner, with 43 % margin at the worst (sf 85 °C).
- At 125 °C the fast-NMOS corner leaks 0.3 uA. No L ≤ 1 um clamp that holds the stress row meets
  100 nA at 125 °C, so the leakage row keeps the draft's 27 and 85 °C conditions (see §6).
- The rest of the circuit leaks far less than the clamp NMOS. PMOS Ioff is below 0.02 pA/um even at
  125 °C at 3.6 V, and gate leakage is negligible with the thick oxide.

### 2.5 Both domains

The stress current is the same in the 1.8 V domain (same source models), so the clamp NMOS and chain
are identical.
- On-time is shorter at 1.98 V: the trip point is lower relative to the rail. This is why R uses 8
  segments, not 6.
- With 6 segments the 1.98 V on-time was 0.80 us at sf, only 7 % over 750 ns (sizing B).
- The 1.8 V domain's gates are also g5v0d10v5, so its stress limit is the same 5 V.

### 2.6 Check of the generated netlist, final sizing C [sim]

Run folders: `build/hand/C`, `C18`, `C7`.

| Check | Deck | Result |
|---|---|---|
| Power-up 1 ms ramp to 3.6 V, peak supply current | clamp_powerup.cir | sf **18.8 nA**, 27 °C (sizing B: tt 29 nA, ss 31 nA) |
| Power-up 1 ms ramp to 1.98 V, peak supply current | clamp_powerup.cir | sf **11.1 nA** (B: tt 14.6 nA, ss 15.6 nA); limit 10 uA |
| TLP 1.33 A: peak rail 10–120 ns | clamp_stress.cir, 27 °C | tt 4.13, ss 4.19, fs **4.21**, sf 4.05, ff 4.08 V (current 1.326–1.330 A) |
| HBM 2 kV: peak rail over the whole waveform | clamp_stress.cir, 27 °C | tt 4.06, ss 4.13 (at 0.39 ns), fs **4.14**, sf 3.97, ff 4.00 V; peak current 1.287 A |
| HBM: clamp gate above half the rail | clamp_stress.cir | gate never fell below half the rail before the discharge ended (V(2 us) = 0.40–0.67 V); the `WHEN` measure returns empty (see §6) |
| On-time: 10 ns step to 3.6 V, gate > VDD/2 | clamp_ontime.cir, 27 °C | tt 1.61, ss 1.58, sf **1.47 us** |
| On-time: 10 ns step to 1.98 V | clamp_ontime.cir | tt 1.27, ss 1.26, sf **1.06 us**; sf 125 °C at 1.62 V: 1.10 us (limit 750 ns) |
| Static leakage | see §2.4 | worst 57 nA (sf 85 °C, 3.6 V) |

**Planted fault: detector RC tenfold smaller.** Capacitor c_w 10 → 1 um (sizing B otherwise; build/hand/F,
tt, 27 °C).
- On-time **135 ns**, which fails ≥ 750 ns.
- HBM rail rises to **9.56 V**, and TLP to **6.31 V**: the clamp lets go mid-pulse. Both fail the
  5 V stress row.

Not simulated here: the EFT recovery. The reasoning in §2.1 only sets the upper bound on τ.

### 2.7 Recommended ClampParams defaults

| field | clamp_3v3 | clamp_1v8 |
|---|---|---|
| name | clamp_3v3 | clamp_1v8 |
| vdd_max | 3.6 | 1.98 |
| r_width | 0.35 | 0.35 |
| r_segment_length | 45.0 | 45.0 |
| r_segments | 8 | 8 |
| c_w | 10.0 | 10.0 |
| c_l | 8.5 | 8.5 |
| c_fingers | 4 | 4 |
| inv_stages | 3 | 3 |
| inv_wn | 8.0 | 8.0 |
| inv_wp | 24.0 | 24.0 |
| inv_l | 0.5 | 0.5 |
| inv_taper | 4 | 4 |
| clamp_finger_w | 50.0 | 50.0 |
| clamp_fingers | 88 | 88 |
| clamp_l | 1.0 | 1.0 |

Both pass `ClampParams.check()`: the last stage is 24 × 16 = 384 ≤ 400 um, and 88 fingers is even.
R = 2.65 MΩ, C ≈ 1.0 pF, τ ≈ 2.7 us, clamp W = 4400 um at L = 1 um.

Fallback if area is short: clamp_l 0.8 with 80 fingers × 50 um.
- Leakage 86 nA at sf 85 °C [hand, from 21.6 pA/um], so only 14 % margin.
- Rail about 4.3 V [hand]. Not simulated.

### 2.8 Planted fault: NMOS+PMOS feedback, sizing of the pair [hand + sim]

The fault (EFT paper Fig. 2(c)) adds MNFB (gate on `gate`, drain on `inv2`) and MPFB (gate on `inv2`,
drain on `inv1`). The EFT pulse fires the clamp; the question is whether the loop *holds* it on
afterwards. Once latched, the clamp NMOS has Vgs = Vds = VDD and pulls the rail down against the
supply's 10 Ω until Id(VL) = (Vsup − VL)/10 Ω: VL ≈ 1.2 V (1.62 V supply) to 1.7 V (3.6 V supply), with
40 to 190 mA of clamp current. At that low rail the loop is a fight on `inv1`:
- MN1 (8 um, gate on `det`) pulls `inv1` down. Right after the pulse `det` still holds the pre-pulse
  rail Vsup (τ = 2.7 us); within a few τ it decays to VL.
- MPFB (gate on `inv2` = 0, source on the rail VL) pulls it up, and must keep `inv1` above the second
  inverter's trip point Vt2 (0.37–1.0 V at VL).

So W(MPFB) > W = 8 um × In(MN1, Vds = Vt2) / Ip(per um, |Vgs| = VL, |Vds| = VL − Vt2). Two bounds
(deck `docs/hand/fb_latch.cir`, all five corners, −40/27/125 °C):
- **W_late** (MN1 gate at VL, the held state, necessary): tt 27 °C 48 um at 1.62 V, 27 um at 3.6 V;
  worst of the bench corners ss −40 °C 124 um and tt −40 °C 101 um at 1.62 V; sf 125 °C 64 um.
- **W_early** (MN1 gate at Vsup, the first microseconds; pessimistic, since it ignores MNFB, which keeps
  `inv2` low while the 13 pF clamp gate is still high): tt 27 °C 140 um at 1.62 V, 92 um at 3.6 V.
- A PMOS at |Vgs| ≈ 1.2 V is barely above threshold. Cold and the fast-NMOS/slow-PMOS corner are the
  hard cases: sf −40 °C needs 1.4 mm at 1.62 V (not a bench corner).

**Chosen: MPFB 200 um, MNFB 10 um** (20 fingers of 10 / 0.5 um, `fault_fb_wp`, `fault_fb_wn`): 1.6× W_late
at the worst bench corner and above W_early at tt.

Measured [sim, EFT bench, true 5 ns edges, positive pulse, both supply ends]:
- MPFB 96 um recovered at tt 27 °C, 1.62 V.
- MPFB 120 um latched there (VL 1.22 V, 47.5 mA). So the bench threshold lies between W_late and W_early.
- MPFB 200 um latched at tt, ss −40 °C, sf 125 °C, ff 125 °C and fs −40 °C, at 3.0/3.6 V and
  1.62/1.98 V. 30 us after the pulse, tt 3.6 V: VDD 1.80 V, 216 mA; 1.98 V: VDD 1.35 V, 76 mA.
- The earlier 2 um pair latched only because the six-digit time format had turned the 5 ns edges into
  steps.

### 2.9 Current capability and R+C extraction [sim]

**Current capability.** The datasheet's capability sweep drives TLP into VDD (0.5 to 4 A, 50 Ω, 100 ns)
and reads the rail averaged over 70–90 % of the pulse. It reports the current at which that rail reaches
the 5 V gate rating. Schematic, tt 27 °C: 2.38 V at 0.45 A, 4.26 V at 1.41 A, 5.12 V at 1.90 A, so
**1.83 A** (0.42 mA/um of clamp NMOS). That is 1.38× the 1.33 A stress level. On the C-extracted view at 27 °C (quick
sign-off, both instances alike): tt 1.83 A, fast NMOS (sf) 1.88 A, ss 1.79 A.

**R+C extraction.** Magic `extresist all` gives 123,363 resistors and 31,528 capacitors for clamp_3v3
(about 220 s of Magic on a loaded machine). `blockade.runners.netreduce` removes the interior nodes by
star-mesh elimination, which is exact for DC. The elimination runs lowest degree first and stops at
degree 16. Result: 20,175 resistors on 2,252 nodes, and 729 capacitors.
- The DC resistance from each of the 189 device terminals on VDD to the VDD pin is identical before
  and after (2.135 to 227.4 Ω; ngspice, one operating point per terminal).
- Dropping small fill-in conductances was tried and rejected: it moved terminal resistances by 11 % at
  a 1e-4 threshold.
- A bench deck on the reduced R+C view runs 3 to 6× longer than on the C-only view, even with ngspice's
  KLU solver; without KLU it is 7×. So CI's quick form keeps the C-only view, and the full form uses
  the reduced R+C view.

**Finding on the R+C view (open).** At tt, the HBM +2 kV rail peaks at **5.36 V** (gear and KLU; trap
gave 5.40 V) against 4.06 V on the C-only and schematic views. The peak comes 0.58 ns into the edge,
before the clamp is fully on.
- Shorting the gate net alone brings it to 5.07 V.
- Shorting VDD and VSS alone also brings it to 5.07 V.
- Shorting VDD, VSS and gate gives 4.72 V; shorting every net gives 4.06 V.

The distributed resistance of the chain and the gate thus delays turn-on by a fraction of a
nanosecond, and the HBM edge charges the rail past 5 V in that time. On the R+C view the full form therefore fails
`clamp_stress_vdd` (measured on that HBM deck at tt; the other corners were not run) until the layout strengthens the gate and chain wiring (both-end
poly straps on the clamp fingers, wider chain tracks).

## 3. Trim interface

Devices: driver in the 1.8 V domain (VDD1/VSS1), receiver in the 3.3 V domain (VDD2/VSS2), all
g5v0d10v5 (under stress the 1.8 V rails swing to the 1.8 V clamp's holding voltage, 4-5 V, which
thin oxide would not survive). Paper 000 names: Mp1/Mn1 driver (ours MDP/MDN), node A (ours `a`,
and `ar` behind the series input resistor RI), Mn2/Mp2 receiver (ours M1/MPI, the input devices of
the level shifter), Mp3 GC-PMOS (MGP), Mn3 GC-NMOS (MGN), R1 blocking (RB). Netlist and reasons per
node: `blockade/trim_if/netlist.py`; sizes: `blockade/trim_if/params.py`.

### 3.1 Topology, as Fig. 13 of paper 000, and where we differ

- **GC-PMOS MGP**: from `ar` to M1's source `sn`, gate to VDD2 through RGP. Off in operation (gate at
  VDD2 >= 3.0 V, input <= 1.98 V). VDD1-to-VDD2 positive (VDD2 grounded): on with |Vgs| = the input's
  rise, and takes the input down to VSS2. **Differs:** its n-well is on VDD2, not on its source.
  With the well on `ar` the well/substrate diode clamps `ar` at VSS2 - 0.6 V whether or not MGN is
  there, so MGN would protect nothing and its deletion would go unseen [sim, build/scratch/s1: the
  fault gave the same peak]. With the well on VDD2 and VDD2 floating (VDD1-to-VSS2 positive), the
  P+/n-well diode lifts VDD2 and the 3.3 V clamp takes the mA that the resistors let through.
- **GC-NMOS MGN**: from `ar` to MPI's source `sp`, gate to VSS2 through RGN. Off in operation
  (gate at 0, both ends >= 0). VDD1-to-VDD2 negative: VDD2 (grounded) is the top of the 3.3 V
  domain, VSS2 sits a clamp voltage below it, and the 1.8 V domain lower still; MGN turns on once
  `ar` falls a threshold below VSS2 and holds it there.
- **Source pumping**: the GC devices discharge into `sn` / `sp`, the receiver's own rails behind
  RSN / RSP, as the paper's "partial ESD currents ... raised the source-terminal potentials".
  **Differs:** MPI sits in its own n-well on `sp`, so its gate-bulk voltage is pumped with its
  gate-source voltage (the spec judges gate-bulk at the same 5 V). M1's bulk is the substrate:
  its gate-bulk voltage is `ar` - VSS2 = MGP's drop + I·RSN.
- **Receiver**: a source-driven level shifter (one wire per bit, zero static current), not a lone
  inverter whose PMOS is half on at a 1.8 V input: M1 and MPI take the input on their gates; M2
  (gate on the shared bias `vb`, source on the input through RSD) gives the complement.
- **Diode pair**: one pw2nd_05v5 each way between VSS1 and VSS2 (the paper optimises the count for
  noise; see 3.5). The grounds otherwise join only through the substrate (R_sub in the bench).

### 3.2 Stress voltages [sim: `blockade.trim_if.benches`, schematic, stress at 27 C]

The bench: both real clamp netlists, the diode pair in the block, R_sub = 200 ohm between the grounds,
1 ohm and 1 pF per supply pad, the five channels with the register holding even bits at VSS1 and odd
bits at VDD1 through 10 kohm, a switch gate on every T. Stressed pin against the grounded pin, the
others floating (JS-001 supply-pin pairs); ND mode: VSS1 zapped negative, VDD1 and VDD2 grounded.

| event (worst device) | tt | ss | fastN/slowP |
|---|---|---|---|
| VDD1-VSS2 HBM +2 kV (MGN) | 2.35 | 2.42 | 2.40 |
| VDD1-VSS2 HBM -2 kV (M1) | 0.75 | 0.75 | 0.75 |
| VDD1-VSS2 TLP +1.33 A (MGN) | 2.34 | 2.40 | 2.39 |
| VDD1-VSS2 TLP -1.33 A (M1) | 0.75 | 0.75 | 0.75 |
| VDD1-VDD2 HBM +2 kV (MOP) | 2.95 | 2.99 | 2.90 |
| **VDD1-VDD2 HBM -2 kV (MGP)** | **4.78** | **4.84** | **4.67** |
| VDD1-VDD2 TLP +1.33 A (MOP) | 2.68 | 2.71 | 2.64 |
| VDD1-VDD2 TLP -1.33 A (MGP) | 4.46 | 4.52 | 4.36 |
| ND MM -100 V (MGP) | 3.32 | 3.39 | 3.19 |

Peak |Vgs| in V, of all 3.3 V-side transistors of the five channels, rating 5 V (gate-drain and
gate-bulk in the report, never above these). The worst case and its margin come from one path:
VDD1-to-VDD2 negative puts VDD2 (grounded) a clamp voltage above VSS2, 4.05 V at 1.28 A [sim:
the 3.3 V clamp's own holding voltage], and the input `ar` another MGN threshold (0.6-0.75 V) below
VSS2, because the 1.8 V side pulls it down through RI. Every node of the receiver can be pulled to
about VSS2 - 0.6 V (junctions), so about 4.65-4.85 V across an oxide whose other side is on VDD2 is
the floor for this topology and this clamp. Larger RI and MGN lower it little [sim, tt: RI 2 -> 20
kohm with MGN 10 -> 20 um: 4.80 -> 4.63 V] and would hide the GC-NMOS fault (below); the margin left
is 0.16 V at ss. A lower clamp holding voltage is the lever (clamp block).

Other facts from these runs:
- Which path carries the current: VDD1-VSS2 positive: clamp_1v8 1.28 A, diode DF 1.28 A, the
  3.3 V clamp about 1 mA (VDD2 lifted through MGP's well); VDD1-VDD2: both clamps 1.1-1.3 A, the
  diode pair the same; substrate (200 ohm) under 5 mA in every event (each report note lists them).
- The clamps' reverse conduction (VSS above VDD: the clamp NMOS's drain junction) drops 4.6 V at
  1.28 A in these models [sim, clamp_3v3 DC sweep: 1.24 A at 4.5 V], so in VDD1-to-VDD2 events one
  domain's rails are far apart: VDD1 reached -10.9 V against VSS1 -6.3 V at -2 kV (tt).
- ngspice: several events side by side in one deck stalled the time step at their common edge, so
  each event runs alone, with `abstol=1e-10 vntol=1e-5 chgtol=1e-12 reltol=3e-3` (peaks within 1 mV
  of reltol 1e-3; the MM event on the extracted netlist needs it) and a gear fallback
  (STRESS_LADDER). Windows: TLP to the end of its flat top, HBM 100 ns, MM 130 ns after the edge
  starts: the same peaks to 0.1 mV as 140-200 ns windows in all 27 events at three corners. Decks
  running in parallel in one folder read a half-written `.spiceinit` now and then (ngspice then ran
  without `ngbehavior=hsa` and failed a BSIM4 parameter check): the runner now writes it atomically.

**Substrate resistance between the grounds (bench element).** No substrate resistivity is in the
kit files used here: 200 ohm is a modelling choice, high next to the diode pair (0.93 V at 1.33 A
[sim, tt: pw2nd area 368 um2, perimeter 859 um]), so the ESD current takes the diodes and a deleted
GC-NMOS is not hidden by a low-ohm substrate. The full form also runs VDD1-to-VDD2 HBM at 20 ohm:
the peaks did not move [sim: 2.954 / 4.777 V at tt, 2.988 / 4.841 V at ss, 2.901 / 4.671 V at
fastN/slowP, against 2.954 / 4.776, 2.988 / 4.841, 2.901 / 4.670 V at 200 ohm]: the diode pair
takes the current either way.

**Planted fault, GC-NMOS deleted** [sim, VDD1-VDD2 HBM -2 kV]: MPI's gate-source voltage 5.61 V
(tt), 5.66 V (ss), 5.52 V (fastN/slowP) with MGN deleted, against 4.78 / 4.84 / 4.67 V intact (TLP
-1.33 A: 5.26 / 5.32 / 5.18 V against 4.46 / 4.52 / 4.36 V); without MGN the input falls
to where RSD lets M2's source junction hold it. RSD = 5 kohm (was 1.5 kohm: the fault then gave
5.29 V, a thin 0.29 V over the rating).

### 3.3 Resistors: the brief's figures and ours

| resistor | paper 000 / brief | ours | why |
|---|---|---|---|
| GC gate RGP, RGN | 1 kohm | **5.04 kohm**, xhigh_po 0.69 x 1.6 um | The gate draws no DC current, so the value sets only the gate's time constant (5 kohm x 15 fF = 75 ps, far below the 10 ns edges) and the current into a GC gate whose oxide has failed. The stress peaks do not depend on it [sim, tt, the four HBM events: 1.0 kohm (1.41 x 0.65 um) 2.347 / 0.752 / 2.953 / 4.780 V, 5.04 kohm 2.348 / 0.752 / 2.954 / 4.776 V, 19.7 kohm (0.35 x 2.7 um) 2.333 / 0.752 / 2.956 / 4.760 V]. So the paper's 1 kohm would do; 5 kohm is drawn because it is the same body as RSD and limits a failed gate's current 5x more, at the same area. |
| Blocking RB in MDP's source | 25 ohm | **1.97 kohm**, xhigh_po 1.41 x 1.3 um | In the paper 25 ohm sits in an I/O path carrying amperes. Here it limits what VDD1 can push through MDP (and its drain/n-well diode, the well being on the same node) into the input and the GC devices: (5.7 V - V_ar)/2 kohm < 3 mA. It costs no speed: RB x 40 fF = 80 ps; rx_delay is 3-5 ns, limit 50 ns. |
| Series input RI (paper Fig. 8, second blocking resistor) | - | **1.97 kohm**, as RB | Limits the GC current; kept equal to RB: larger values lower the worst peak little (section 3.2) and weaken the GC-NMOS fault's signature. |
| Source pumping RSN, RSP | 5 / 15 ohm | **243 ohm**, xhigh_po 5.73 x 0.6 um | Must lift the source by a useful fraction of a volt at the GC current (0.5-3 mA: 0.1-0.7 V) and must not slow the receiver: M1's and MPI's switching currents (about 0.2 mA) drop 50 mV. 5-15 ohm lifts nothing at mA. The widest kit width keeps the body above the 0.51 um a xhigh_po body needs (Magic P+ poly.1a: 0.35 um of body between the two 0.08 um contact overlaps). |
| M2 source RSD | - | **5.04 kohm**, as RGP | Keeps M2's N+ source junction from clamping the input to VSS2 in the VDD1-VDD2 negative event, so the GC-NMOS does that work (fault above). |

All resistors are res_xhigh_po (one upright segment each in the layout); values measured with the
combined lib at tt (0.1 V across each).

### 3.4 Secondary clamps and receiver sizes

- MGP 10/0.5 um and MGN 20/0.5 um, 4 fingers each: they sink the mA that RB and RI admit with the
  input held 2.35 V above VSS2 (MGP, VDD1-VSS2 positive) and 0.6-0.75 V below it (MGN, VDD1-VDD2
  negative) [sim, table above]; MGN 10 -> 20 um took 0.06 V off the worst peak.
- Level shifter: M1 2/0.5, MPI 2/0.5, M2 10/0.5 (2 fingers), P1/P2 0.42/4, output inverter 1/0.5 and
  2/0.5, bias stack 5 x PMOS 0.42/20 tapped 2 above VSS2, vb holding capacitor NMOS 10/10.
- Function [sim, schematic]: every level right at tt 27 C, ss -40 C and fastN/slowP 125 C at both
  ends of both supplies; worst delay 5.4 ns (ss, VDD1 1.62 V, VDD2 3.0 V); static current per channel
  (whole block / 5) at 27 and 85 C in the report, below the 100 nA row (thick-oxide leakage only).
- Load of T in the function bench: the bandgap itself (its TRIM inputs: an inverter and up to 16
  switch gates on TRIM0), not one switch gate. Worst delay with it [sim, schematic, one deck per
  supply case]: 5.81 ns schematic, 13.6 ns extracted (C only) (ss -40 C, VDD1 1.62 V, VDD2 3.0 V);
  every level right at tt, ss -40 C and ff 125 C in both views. With the four supply cases and their four bandgaps in one deck the operating point
  failed (singular bandgap nodes; gmin and source stepping failed, ngspice fell back to its
  transient op), so each case now runs alone.
- **Open: vb after power-up** [sim, schematic, VDD1/VDD2 ramped 0 -> 1.62/3.0 V in 1 us, `uic`]:
  vb (target 0.4 VDD2 = 1.2 V) is 0.39 / 0.40 / 0.45 V at 10 us / 100 us / 1 ms at ss -40 C and
  0.39 / 0.51 / 0.78 V at tt 27 C. The diode-connected stack runs 0.6 V per device, deep in weak
  inversion: VDD2 draws 0.09 pA at ss -40 C [sim, op with gmin 1e-15], 9 pA at tt. Until vb is up,
  M2 cannot pull y low and T does not follow D. This is what the calibration helper saw at ss -40 C
  (their deck's op fails the same way, and the transient op is a slow power-up). A 3-device stack
  (0.34 nA at ss -40 C, 53 nA at ff 85 C) puts vb at VDD2/3 = 1.0 V at VDD2 3.0 V, too low for M2
  at ss -40 C [sim, function bench: every T stuck low at VDD2 3.0 V, right at 3.6 V]. The fix is
  a biased vb (a diode NMOS fed from a current, mirroring into M2), not done yet.

### 3.5 Diode pair and the ESD current rule

- One diode per direction. n diodes keep the grounds apart up to about n x 0.5 V of ground bounce;
  the bounce here comes from a 5-bit register and a small FSM, mA peaks on a few ohm and nH, so
  tens of mV [hand]. Each extra diode adds about 0.93 V at 1.33 A to the VDD1-to-VSS2 path.
- pw2nd_05v5 in 24 N+ fingers of 0.9 x 16 um hanging from a 0.5 um N+ spine, between P+ tap
  columns (area 368 um2, perimeter 859 um; 0.93 V at 1.33 A [sim, tt]). One piece of diffusion, so
  one element each way, in the netlist and in the extraction alike: 24 separate finger diodes in
  parallel cost the ND-mode bench 6x the Newton iterations of one element of the same area
  [sim: 12721 against 2103 iterations on the extracted netlist, same peak within 8 mV]. The
  fingers' length is set by the clamp block's current rule (J_ESD = 0.05 A/um2 per conductor and per
  cut, `blockade.clamp.layout`): 1.33 A over 24 fingers, half of each stripe's current along its
  met1 + met2 stripe (0.78 um wide), the rest through via2 straight into the VSS1 plate (lower half)
  and the VSS2 plate (upper half), which are the block's VSS1 and VSS2 pins. `diode_budget` checks
  every stripe's width, via1, via2 and contact counts; a test shows it fails for short fingers.

### 3.6 Layout and the latch-up rule

- Every transistor in its own tap ring (`blockade/layout/device.py`), so the driver's PMOS and NMOS
  are separated by two rings, and every receiver and secondary-clamp device by its own.
- The 1.8 V band (drivers, RB, DF) lies under a substrate-cut marker (areaid.substrateCut, Magic
  "isosub"): without it Magic extracts every P+ ring of the block on one substrate node and VSS1
  and VSS2 merge [measured: LVS then fails pin matching]. The physical substrate still joins them;
  the benches model that as R_sub.
- The latch-up rule (`blockade/runners/latchup_rule.py`, run in sign-off on every block) reports
  every PMOS/NMOS pair not separated by a closed tap ring, by instance name and position.
- Area [measured, layout]: 100.83 x 104.60 um = 0.0105 mm2 (was 126.3 x 140.6 um = 0.0178 mm2;
  section 5 estimated 0.006 mm2 before layout). What took it down: (1) the tracks of a column's
  track field share slots: nets whose heights do not overlap take the same x (left-edge packing),
  10 slots where every net had its own (18); (2) devices stand side by side in rows (a narrow
  resistor beside a transistor; their met2 stubs pass over the left neighbour at heights kept clear
  of its terminals), so a column is 60 um of rows instead of 91 um of single devices; (3) two PMOS on
  one body net share their N-well (P1, P2, MOP on VDD2: no 2 um well spacing between them); (4) a
  column's devices abut the next column's track field (only met2/met3 there). Now set by the diode
  pair's band (2 x 47 um of fingers, the current rule) and the vb stack's 22 um wide PMOS (L = 20 um).
- Pins for the tile (blockade/tile/assemble.py reaches a pin from above with a 1.5 um met4 riser):
  D<k> and T<k> are 1.6 um met3 pads on the top edge, over the two ends of their channel's track
  field (the D track runs up the field's left slot, T's up its right slot); VDD1/VDD2 are the
  2.5 um met2 buses (met3-free windows over every column's devices take a 4 um branch), VSS1/VSS2
  the met3 diode plates. The default tile assembles with them (it did not with the old D pins inside
  the block: the D riser covered the T pin of the same column).

## 4. Bandgap

**Measured PNP [sim, `docs/hand/pnp_vbe.cir`, tt].** Diode-connected pnp_05v5_W3p40L3p40, 2 uA,
N = 8 (`m=8`):

| T | VBE (1x) | ΔVBE (1x vs 8x) |
|---|---|---|
| −40 °C | 0.8182 V | 42.25 mV |
| 27 °C | 0.6977 V | 54.45 mV |
| 125 °C | 0.5088 V | 72.36 mV |

So dVBE/dT = −1.875 mV/K and dΔVBE/dT = +0.1825 mV/K (ideal kT/q·ln 8 = 0.179 mV/K).

**Topology (as built; `blockade/bandgap/netlist.py`).** A current-mode (Banba) core:
- Q1 (1 × pnp_05v5_W3p40L3p40) at VA, Q2 (N = 24 in parallel) at QB, R1 (PTAT) from VB to QB, R3 from
  VA and from VB to VSS. A PMOS mirror (MD, M1, M2, MO, MT, gate PG) feeds VA, VB, the ladder top VTOP
  and the amplifier tail; the amplifier (PMOS pair in its own TAIL well, NMOS mirror load) drives MX,
  which sinks MD's current, so the loop sets VA = VB.
- Branch current I = VBE/R3 + ΔVBE/R1; VREF = tap resistance × I × (MO/M1). Zero first-order TC needs
  R3/R1 = (dVBE/dT)/(dΔVBE/dT) ≈ 1.875/0.274 = 6.8 for N = 24 [hand]; the default R3/R1 = 380/56.7 =
  6.70 (R1 two parallel strings of 4 × 28.35 um, R3 10 × 38 um, all res_xhigh_po 1.41 um) was set by
  simulation so that the −40 °C and 125 °C ends of VREF(T) are equal (the box TC is then set by the
  curvature alone).
- Output: MO drives the ladder (RB 9 × 38 um + 4.1 um, then 31 steps of 1.53 um) to VSS; a 5-bit
  binary NMOS switch tree (1/0.5 um, 62 switches) selects the tap, and five inverters make the
  complements. A divider tap scales VREF without changing its TC, so trim and TC are independent,
  and the trim cannot cancel a PTAT-resistor error (the planted fault below).
- Start-up: a weak PMOS chain (4 × 0.42/20 um, gates on VSS) pulls ST up; ST turns on MSK (0.42/20 um),
  which lifts NG; MSS (gate on VTOP, about 1.27 V when the core runs) pulls ST down and releases it.

**Sizes and why [sim, 27 °C, 3.3 V unless stated].** The previous (wip) sizes passed every row but
needed about 0.03 mm² for the amplifier pair (160/20 um × 2), the mirror (36 gates of 4/20 um) and
16 MIM units (28.8 pF). They were resized with the benches and a 40-seed-class Monte Carlo check
(8 fixed seeds per variant, σ of VREF at code 16, mismatch + process):

| Variant | Amp pair | Mirror unit | NMOS load | σ before trim |
|---|---|---|---|---|
| small | 16/4, 2 fingers | 2/10 | 4/10 | 2.2 % (3σ 6.7 %: the ±6.5 % trim would not cover it) |
| B | 40/10 | 2/10 | 4/10 | 1.56 % |
| D (**default**) | 40/10 | 4/20 | 4/10 | 1.16 % (3σ 3.5 %) |
| G | 40/10 | 4/20 | 8/20 | 0.94 % |

- Process alone (MC_MM_SWITCH = 0, variant D) moves VREF by σ ≈ 0.45 %; the rest is mismatch, mostly
  the amplifier pair and the mirrors. D keeps 3σ at about half the trim range; G would buy 0.2 % of σ
  for another 20 um of layout width, not taken.
- Compensation: 4 MIM units (7.2 pF) on NG. Loop gain, broken at MX's gate
  (`docs/hand/bandgap_loop.py`): 52.8 dB at DC, 47.7 dB at 1 kHz, unity gain 266–274 kHz, phase
  margin 57° at all five corners.
- Current: Iq 10.1–10.5 uA over corners, supply ends and −40/27/125 °C (limit 20 uA).

**Measured against the rows [sim, `blockade signoff --block bandgap` full form: 5 corners, both
supply ends, schematic and R+C extracted view, 40 Monte Carlo seeds].**
- TC 22.2–23.6 ppm/°C schematic, 21.8–23.6 extracted (box, −40…125 °C in 5 °C steps, code 16). The
  bow of VBE's curvature (about 4.5 mV) sets it; the public SKY130 bandgaps quote about 19 ppm/°C,
  which this first-order core does not reach without curvature correction (not built).
- Trim: LSB 0.420 % schematic and 0.437 % extracted (limit 0.44 %): the R+C extraction adds the poly
  contacts' resistance (Magic `contact pc,xpc 152000` mΩ) on top of the heads the kit model already
  holds, about 80 Ω per 2.4 kΩ step, so the step was shortened from 1.55 to 1.53 um. Range (smaller
  excursion) 6.04–6.28 % schematic, 6.47–6.72 % extracted; the fast-NMOS/slow-PMOS corner is the
  tight one (0.04 % of margin). Monotonic (5.0 mV smallest step). The centre sits about 0.25 % low
  on purpose: the planted R1 fault moves VREF up by 0.6 % and the trim must still span ±6 % then.
- PSRR at 1 kHz 68.9–70.6 dB schematic, 67.2–68.3 dB extracted, with 10 Ω of supply source
  resistance (limit 50 dB; loop gain at 1 kHz 48 dB).
- Start-up at most 8.7 us (schematic) and 9.6 us (extracted) after a 1 us ramp, 0 after a 1 ms ramp
  (VREF is settled when VDD passes 3.0 V); ST ends at about 1 mV (released).
- Monte Carlo, 40 seeds: before trim 3σ = 3.9 % (schematic; extracted 3.8 %, worst run −4.2 %),
  inside the trim reach with more than 2 % to spare; after each run is trimmed to its best code, the
  largest error is 0.198 % (schematic) and 0.213 % (extracted) against the 0.3 % row; 3σ of the
  trimmed distribution is 0.40 % (for information: uniform quantisation, section 6).
- Extracted view: the full form extracts R and C (`extresist`, about 36 600 resistors, 31 500 of them
  in the VSS and VDD meshes of the rings and taps); the benches lump the VSS and VDD wiring resistance
  (`benches.supply_nets_lumped`: at 10 uA, 1 Ω is 10 uV) and keep every other net's R and C, else one
  temperature deck ran past its 15-minute limit. The quick (CI) form extracts C only.

**Planted fault: PTAT resistor mis-sized [sim].** 1 % of R1 adds about 8 ppm/°C to the box TC (not the
15 ppm/°C of a straight tilt: with balanced ends a tilt first moves the ends, then the peak). R1
−1.25 % (28.35 → 27.995 um): TC 31.6–32.7 ppm/°C at tt/ss/ff (fails the 30 ppm/°C row at every
corner), trim range 6.22–6.30 % (passes), every other row unchanged (`tests/test_bandgap.py`). A
larger error moves VREF out of the trim's ±6 % reach as well; a 10× error is not needed.

**Trim error budget** (VREF = 1.200 V, window ±0.3 % = ±3.6 mV):

| Contribution | Value | Notes |
|---|---|---|
| Trim span | ≥ ±6 % at every corner; design ±6.5 % | margin for centring |
| LSB | 13 %/31 = **0.42 %** (5.0 mV) | at ±6 % exactly: 12 %/31 = 0.387 % |
| Quantisation | ±LSB/2 = **±0.21 %** | bounded and uniform, **not Gaussian** |
| Comparator offset | ≤ 0.9 mV (3σ) = 0.075 % | shifts the code decision |
| Mismatch after trim | trimmed out at 27 °C | only the TC spread remains; it is judged by the tc row, not here |
| Extraction shift | systematic; wire R against 280 kΩ / 1.26 MΩ, below 0.1 % [hand] | uses trim range, not window, because the trim runs on the extracted view |
| **Worst sum** | 0.21 + 0.075 = **0.285 %** < 0.3 % | |

**How the window is judged over 40 runs.** The draft's statistic, |mean − 1.2| + 3σ, fails an ideal
trim:
- with ideal trimming, the post-trim error is uniform on ±LSB/2;
- its σ = LSB/√12 = 0.112 % (LSB 0.387 %) → 3σ = **0.335 % > 0.3 %**, with zero offset and zero
  mismatch.

So the statistic does not measure what the brief means by "±0.3 % (3σ)". The brief's own arithmetic
(±0.19 % against ±0.3 %) treats quantisation as bounded.

**Recommendation:** measured = max over the 40 runs of |VREF_i − 1.200 V| / 1.200 V in %, limit 0.3 %.
Each run is trimmed by the calibration search through the comparator model, so the comparator offset
is inside. For a Gaussian random part, the maximum of 40 samples is about its 2.2σ–2.5σ point. Report
3σ of the random part beside it for information.

**Layout (`blockade/bandgap/layout.py`) [measured on the generated GDS].** One flat cell of
16 938 um² (124.5 × 136.1 um): PNP array 7 × 7 at 6.44 um pitch (Q1 centre, Q2 the 5 × 5 square, 24
dummies) 1 991 um²; core resistors (R3A, R3B, RB, R1A, R1B interleaved mirror-symmetrically, one dummy
row at each end) 3 311 um²; ladder and switch tree 1 821 um²; the MOS stacks and the routing channel the
rest; the MIM array sits on met3/met4 over the lower band. Pins are met3 pads on the top edge, side
by side (signals 1.6 um, supplies 3.6 um for the tile's 0.1 A branch via3), each on a met3 riser from
its channel track; the supply pads sit right of the MIM's met4 so that a tile branch from a rail below
passes no block met4. Magic full DRC 0, KLayout sky130A_mr.drc
(feol, beol) 0, netgen LVS unique with sizes. The tile aim of 0.012 mm² is missed by 0.005 mm²: the
mismatch-driven amplifier and mirror sizes (about 2 200 um² of gate) and the 42 um tall upper band
are the levers.

### 4.1 Calibration: search, nearer code, comparator [hand + sim]

**Search (calib_ctrl.v).** A galloping search seeded by the start code, then step halving, then one
midpoint comparison:
- GROW: steps of 1, 2, 4, 8, 16 codes in the comparator's direction until the first reversal;
  SHRINK: the step halves at every reversal. A reversal at a step of 1 brackets the reference between
  the present code X and the previous one Y.
- How the start code matters: a pure successive approximation tries 16, 8, 4, ... whatever the start,
  so a stored trim (the last calibration, or the design's mid code) buys nothing. Galloping from the
  start code brackets a reference 1-2 codes away in 2-3 decisions and a far one in about 2 log2(32).
  Unit bench (`tb_calib_ctrl.v`, every start code, both polarities, 4 targets per bracket): 6 to 17
  clock cycles from start to DONE, e.g. 6 from start 15 and 15 from start 0 for a reference a quarter
  step above code 15. For a monotonic ladder the bracket is unique, so the landing code does not depend
  on the start code; only the path does.
- Nearer code: bracketing alone tells on which side of the reference each code lies, not which is
  nearer, so a plain search lands one-sided (0..1 LSB). The controller holds VREF(X) on part of the
  comparator's input pair (track-and-hold on SA, HOLD state), moves to Y (MID state) and asks whether
  the mean (VREF(X) + VREF(Y))/2 is above the reference; it keeps the lower-VREF code of the bracket if
  so, the higher one if not. Two more cycles; the quantisation error is then ±LSB/2.
- Cannot reach: a move wanted past code 0 or 31 from that end gives FAIL with the code pinned there.

**Midpoint accuracy [sim, `benches.run_midpoint`].** SA is not a perfect hold: when INP steps, the
tail follows and drags SA through the held device's gate-source capacitance (0.3-0.4 of the step).
With the INP side split in equal parts the threshold sat at 0.68 of the bracket; with 16 of the 24
fingers on SA it sits at 0.48-0.51 as the mean of both bracket orders, and 0.43-0.55 for one order
(the rest is the comparator's own offset, which moves every decision alike), at tt, ff 125 °C and
ss −40 °C; each figure is the mean of a rising and a falling reference ramp (their delays cancel).
So the nearer-code decision adds at most 0.07 LSB (0.4 mV) to LSB/2.

**Comparator offset [sim, 40 seeds, tt_mm].** The pair sets it: pair 240 um / load 32 um (L 20 um)
gave 1.12 mV (3σ); 480 um / 96 um 0.80 mV on the schematic but 0.99 mV on the extracted netlist (the
layout's 48 one-finger devices draw other random numbers; 40 seeds estimate σ to about ±11 %). So the
pair is 720 um (36 fingers of 20/20 um, 24 of them on SA): 0.70 mV. A second stage with the load's
W/L at the load's current removes the systematic part (mean 0.55 mV → 0.01 mV). It must stay small:
its gate loads the first stage's output, and a 96/20 um one made a 5 mV decision take longer than the
20 us clock (seen in the closed loop on the extracted comparator).

**Area.** The pair and the loads are 2 × 14400 + 2 × 1920 um² of gate; drawn in one row with their
rings and a routing channel the comparator is about 0.08 mm², more than the whole tile's 0.06 mm²
budget (section 5 assumed 0.006 mm² for the calibration block). The offset row and the area row
cannot both be met with g5v0d10v5 input devices at this LSB; see the report.

**Budget again.** LSB 0.425 % (5.1 mV, bandgap trim_coarse_l): 0.2125 % + 0.4 mV (0.03 %, midpoint)
+ 0.7 mV (0.06 %, offset 3σ) = 0.30 % if all three add at their worst at once. The measured rows are in the report
(cal_lands).

## 5. Tile area budget [hand; estimates before layout]

| Block | Content | Estimate |
|---|---|---|
| clamp_3v3 | NMOS 88 × 50 um at L 1 (pitch about 1.9 um → 167 × 52 um) + ring; chain about 700 um of W; R 8 × 45 um; C 340 um² | 0.012 mm² |
| clamp_1v8 | same | 0.012 mm² |
| trim_if | 5 bits × 2 nets × (driver, R1, GC pair, 2 gate R, level shifter, rings); diode pair | 0.006 mm² |
| bandgap | layout generated (section 4): 49 PNPs with dummies, 1.5 mm of xhigh_po line, mirror/amplifier stacks, 62 switches, MIM 7.2 pF on top | 0.0169 mm² (measured) |
| calibration | 5-bit SAR / FSM in sky130_fd_sc_hd (about 80 cells) + comparator | 0.006 mm² |
| routing, rings, spacing between domains (about 25 %) | | 0.011 mm² |
| **Total** | | **about 0.054 mm²** against 0.06 mm² |

The clamps are 45 % of the tile. If layout comes out over budget, the first lever is the clamp
fallback in §2.7 (about −0.002 mm² per clamp).

### 5.1 Tile floorplan and supply rails [hand, checked by the tile's own budget]

Floorplan (blockade/tile/assemble.py, `floorplans`): computed from the blocks' real boundaries, pins
and met4. Every order of the blocks is placed bottom-left within a range of tile widths; a spot is
refused where a block would lie on another's signal riser over its own met4 or over another riser, or
where the two clamps' rails would meet; the smallest tile that routes is kept. Signal tracks (met3) run
each above the blocks under its own span, so there is no channel across the whole tile.
Measured (build only, 2 um between blocks):
- main's blocks (comparator 2239 × 42 um, 0.093 mm²; trim_if 100.8 × 104.6 um): 0.380 mm², a strip
  along the comparator.
- with the calibration branch's comparator (66.9 × 75.0 um, 0.0050 mm²), main's other blocks: 304.2 ×
  228.6 um = 0.0695 mm², blocks 0.0516 mm², 26 % of the tile between blocks, tracks and pins (the
  136 um bandgap beside the 54 um clamps); the sets detector 0.0758, fingers 0.0665, large_clamp
  0.0695 mm².
- the same with the clamps folded into 2 rows (clamp branch, 86.6 × 106.6 um each): 0.0811 mm².
- blocks at the sizes targeted for the other blocks (trim_if 126 × 87, comparator 60 × 50, bandgap
  124 × 121 um; tests/test_tile.py): under 0.06 mm² with less than a fifth wasted, clamps unfolded or
  folded.
The tile meets the 0.06 mm² row only once trim_if and the bandgap reach about their targets.
- the calibration branch's newer comparator (commit 1d157d2: 82.4 × 71.8 um, 0.0059 mm², ten pins on
  its top edge) with main's other blocks: 311.7 × 226.2 um = 0.0705 mm²; with the other blocks at their
  targets and the comparator scaled to 60 × 50 um, 0.0611 mm² (unfolded clamps) and 0.0633 mm² (folded),
  over the row: tests/test_tile.py::test_floorplan_of_target_sized_blocks_fits_the_area_row fails with
  it. Of the 0.0611 mm², 0.003 mm² is the met3 track channel above the blocks (252 um × 12 um: five
  TRIM tracks and VREF) and 0.0045 mm² the strip over trim_if under the 176 um wide clamps.
- blocks mirrored left to right (tried, not kept): 0.0675 mm² with trim_if mirrored, but none of those
  floorplans routes: trim_if's VSS2 branch (peak current, 31.5 um of met4) finds 20.4 to 30.4 um free.

Stress currents (blockade/tile/power.py): the clamp's rule (0.05 A/um² for the 100 ns pulse, 1.33 A
HBM peak) on the kit's thicknesses gives met5 63 mA/um, met3/met4 42 mA/um, via3 2.0 mA and via4 32 mA
per cut.
- Ground rails VSSA, VSSD carry the whole pulse to the ground diode pair (VDD1-to-VSS2 and VDD1-to-VDD2
  stress: VDDD → clamp_1v8 → VSSD → diodes → VSSA): 1.33 A / 63 mA/um = 21.12 um of met5 beyond the
  clamps; the diode pair's two ground pins likewise (met4 branch 31.5 um, 665 via3, 42 via4 each).
- Over its clamp each rail is the tile's supply pin and shares the pulse with the clamp's met3 plate
  (25.8 um tall: 1.09 A), so 4.0 um of met5 (the floor RAIL_MIN) would carry the rest; the rail is
  drawn over the clamp as wide as beyond it (no area: it lies over the clamp) and at least as tall as
  the via4 rows its stitches need across the clamp's width with a quarter to spare, since tile met4
  crossing the clamp (branches to blocks placed over it) displaces some stitches; more stitches fill
  the free plate while the via4 are short of 42.
- Supply rails beyond the clamps and every other supply pin: 0.1 A assumed (operating current plus
  secondary protection behind at least 100 ohm): 4 um of met5, 2.4 um of met4.
A parameter set whose clamp plates cannot take their rail (e.g. clamp_3v3.clamp_finger_w = 20) is
rejected by validation, naming the field.

### 5.2 Density and fill [measured: Magic `cif list cover`, style "density", over the tile boundary]

Measured on the tile with the calibration branch's comparator (commit 6cda341, 0.0050 mm2; main's
other blocks; 302.6 x 226.2 um = 0.0685 mm2), drawn layers only, against libs.tech/magic/check_density.py:

| layer | fom | li | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|---|
| drawn | 0.296 | 0.076 | 0.122 | 0.121 | 0.417 | 0.332 | 0.221 |
| with the kit's wafflefill | 0.497 | **0.314** | 0.460 | 0.470 | **0.651** | 0.591 | 0.576 |
| with the tile's fill (`blockade/tile/fill.py`) | 0.380 | 0.400 | 0.400 | 0.400 | 0.417 | 0.400 | 0.500 |
| kit window | 0.33-0.57 | 0.35-0.60 | 0.35-0.60 | 0.35-0.60 | 0.35-0.60 | 0.35-0.60 | 0.45-0.76 |

Drawn met3 is 0.417, inside its window: the 0.651 came from the kit's fill, which fills every layer
wherever there is room (it added 0.234 of met3). The tile's own fill is drawn only on the layers under
their minimum and only up to minimum + 0.05, so met3 gets none. li is the hard layer: diffusion and
poly (kept 0.2 um off) and drawn li (kept 0.5 um off) leave 0.53 of the tile; the kit's square sizes at
their own keep-outs (3 um from li for the big squares) fill 0.238 of it, 0.4 um spacing between squares
(li.3: 0.17 um) 0.324. Both density decks pass on the filled tile (KLayout met_min_ca_density: clear
area li 0.60, met1-met4 0.58-0.60, met5 0.50); Magic and KLayout DRC, flat LVS, extraction, latch-up
and LEF pass with the fill in the tile (49,000 squares, each a floating net with no device).

Met3 of each block (drawn met3 over the block's boundary) and its share of the tile:

| block | area um2 | met3 density | met3 of the tile |
|---|---|---|---|
| clamp_3v3, clamp_1v8 (each) | 9302 | 0.981 (the plates) | 0.133 |
| trim_if | 10547 | 0.261 | 0.040 |
| cal_comparator (6cda341) | 5015 | 0.288 | 0.021 |
| bandgap | 16938 | 0.285 (MIM bottom plates) | 0.070 |
| tile tracks and pads | | | 0.020 |

What each block must reduce: nothing, with the fill above. The tile's met3 stays at most 0.55 (0.05
under the maximum) on a 0.06 mm2 tile while the blocks' met3 stays under 33,000 um2 in all; the other
blocks and the tile's tracks hold about 10,300 um2 (10,700 with the comparator of commit 1d157d2,
5915 um2 at 0.312), so each clamp may carry about 11,100 um2 of met3,
more than its whole area (9,302 um2): the clamp's plates need no slots, and the bandgap's MIM plates
none either. Even blocks packed with no gap at all (0.0516 mm2) give met3 0.55.

## 6. Specification revisions

The brief's figures are kept everywhere. Below are the conditions, and the limits of implied rows,
that hand analysis sets or changes.

| Row id | In force | Reason |
|---|---|---|
| stress_level | HBM 2 kV (1.33 A), TLP 1.33 A (100 ns, 10 ns rise, 50 Ω), and ND-mode MM 100 V (200 pF, 0.75 uH; 1.63 A); 27 °C; both polarities | §1: the papers' 4 kV/400 V belong to pad-level cells with It2 about 3.5 A; our interior tile can hold 1.33–1.63 A below the 5 V rating within 0.06 mm², and the models have no snapback. ESD qualification is done at room temperature. |
| clamp_stress_vdd | limit 5.0 V; measure the **whole waveform** (drop "after the first 10 ns"); 27 °C; every corner | The first-ns overshoot is real and was 4.95 V with a weaker chain (§2.3). With the chosen chain it is ≤ 4.14 V, so there is no need to exclude it. |
| clamp_finger_current | 2 mA/um (kept) | There is no kit failure data, so this is a conservative design rule. Measured 0.30 mA/um. |
| clamp_on_time | ≥ 750 ns (kept). New bench: VDD stepped 0 → vdd_max (3.6 / 1.98 V) in 10 ns from a stiff source; time the clamp gate stays > VDD/2; every corner, 27 and 125 °C | Under HBM the rail collapses with the gate, so "gate above half the rail" has no crossing: the measure returned empty for the good clamp (§2.6). The step bench gives 1.06–1.61 us, and 135 ns for the RC/10 fault. |
| clamp_leakage | 100 nA (brief) at 27 and 85 °C, every corner (as in the draft); add to the conditions "125 °C not covered" | Measured 57 nA worst at 85 °C and 0.31 uA at 125 °C (sf). A clamp that meets 100 nA at 125 °C would need L ≥ 1.5 um and a much wider device to hold the stress row. |
| clamp_powerup_current | 10 uA (kept); every corner; also at 125 °C | Measured ≤ 31 nA at 27 °C (140 nA at tt 125 °C, 319 nA at sf 125 °C with sizing A: that is leakage, not turn-on). |
| eft_recovery | 10 us (kept) | The plain chain has no latch; recovery is bounded by the on-time (about 1.6 us). |
| vref_after_trim | limit 0.3 % kept. **measured = max over 40 runs of \|VREF_i − 1.2 V\|/1.2 V**, each run trimmed by the calibration search (comparator model included) | §4: quantisation is uniform; 3σ of a uniform of ±LSB/2 is 0.335 % > 0.3 % even for an ideal part, so \|mean\| + 3σ fails by construction. |
| trim_step | **0.44 %** (draft 0.5 %) | LSB/2 + comparator 3σ ≤ 0.3 %: 0.22 + 0.075 = 0.295 %. At 0.5 % the quantisation alone (0.25 %) leaves 0.05 % for everything else. The minimum is 12 %/31 = 0.387 %. |
| comparator_offset | **0.9 mV** 3σ (draft 1.2 mV) | Same budget: 0.075 % of 1.2 V. |
| trim_range | ≥ 6 % (kept); design ±6.5 % | Centring margin. |
| tc | 30 ppm/°C (kept) | Expected 10–15 ppm/°C; the R1 ×1.2 fault gives about 250 ppm/°C. |
| psrr_1k, startup, bg_iq | kept | §4: loop gain ≥ 60 dB at 1 kHz; start-up about 5 us; about 12 uA. |
| rx_vgs_stress, rx_vgd_vgb_stress | 5.0 V (kept); add ND-mode MM 100 V; R_sub = 200 Ω in the bench (and 20 Ω as a sensitivity run) | §3. |
| rx_delay | 50 ns (kept) | Expected about 1–2 ns (driver Ron × 40 fF, plus the level shifter); static code. |
| rx_static_current_3v3 / _1v8 | 100 nA per channel (kept) | CMOS with no static path; leakage is pA per um. |
| supply_1v8 | 1.62–1.98 V (kept) | 1.8 V ± 10 %. |
| tile_area | 0.06 mm² (kept) | §5: about 0.054 mm² estimated. |
