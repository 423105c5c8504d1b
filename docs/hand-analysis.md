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
| clamp_finger_w | 50.0 | 42.5 (was 50.0) |
| clamp_fingers | 88 | 104 (was 88) |
| clamp_l | 1.0 | 1.0 |
| clamp_rows | 2 (was 1) | 1 |

Both pass `ClampParams.check()`: the last stage is 24 × 16 = 384 ≤ 400 um, and the finger counts are even
(and 88 splits into two rows of 44). R = 2.65 MΩ, C ≈ 1.0 pF, τ ≈ 2.7 us, clamp W = 4400 um (1.8 V: 4420 um)
at L = 1 um. The rows and the 1.8 V clamp's fingers are the tile's choice (2.9, 5.1).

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

**Where the R+C view lost its margin, and the fix [sim].** On main's layout the HBM +2 kV rail peaked at
**5.36 V** at tt on the R+C view (gear and KLU; trap 5.40 V) against 4.06 V on the C-only and schematic
views, 0.58 ns into the edge, before the clamp is fully on. Measurements on that reduced R network
(static: effective resistance between device terminals with the driving terminals shorted; dynamic: the
same HBM deck with one net's resistors set to 0.1 mΩ):

| net | what | main's layout | now (one row) | folded in 2 rows |
|---|---|---|---|---|
| gate | last stage's drains to the 88 finger gates, all fingers sharing equally | 42.6 Ω | 19.1 Ω | 20.5 Ω |
| gate | of that, each finger's own poly (Magic puts the gate terminal mid-finger: 1.25 kΩ per 50 um finger) | 14.2 Ω | 14.2 Ω | 14.2 Ω |
| VDD | VDD pin to the last stage's PMOS sources | 18.5 Ω | 3.3 Ω | 2.3 Ω |
| VDD | VDD pin to the clamp drains | 0.077 Ω | 0.077 Ω | 0.051 Ω |
| VSS | VSS pin to the clamp sources | 0.092 Ω | 0.092 Ω | 0.053 Ω |

- Main's layout, dynamic: gate net shorted 5.07 V; VDD and VSS shorted 5.07 V; VDD, VSS and gate 4.72 V;
  every net 4.06 V. So the resistance was in the gate distribution (the 0.3 um li gate bars of the inverters
  fed from one end, a 0.32 um met2 track and a met1 jog to the gate strap) and in the chain's VDD feed
  (one met1 strip from the far end of the PMOS ring), not in the clamp's source/drain straps
  (0.17 Ω together: 0.22 V at 1.33 A).
- The fix (blockade/clamp/layout.py): a met2 strap along every inverter gate bar, via1 to a pad over each
  source; the chain's output track T0 1.0 um wide; the gate jog and the chain's VDD riser 2 um of met1 + met2
  in their own column; a 2 um met2 bus over the chain's VDD ring strip; a 1.5 um met1 + met2 strap under the
  clamp NMOS gate bar. Main's layout also placed the chain's net labels in the chain's own frame, so
  `inv1`/`inv2` came out as unnamed nets; they are now on the input straps.
- Now, one row, tt HBM +2 kV: **4.40 V** on the R+C view (the row's full form, three corners in the table
  below), 4.06 V C-only. What is left is mostly the finger poly: with the gate-finger resistors set to zero the
  peak falls by about 0.09 V (measured on the one-row layout before the label fix). A gate contact at both ends
  of every finger would quarter it; it needs the tap columns (which hang from the ring side opposite the gate
  bar) rebuilt, and is not done.

**Sign-off figures of the earlier default clamps, both 88 x 50 um in one row (today's defaults: folded 3.3 V clamp and 104 x 42.5 um 1.8 V clamp, figures below the folding paragraph) [sim: `blockade signoff params/default.toml --block clamp`, quick
form (schematic, C) and full form with `--corners tt fast_n_slow_p ss` (schematic, R+C); both passed].**
Stress unbiased at 27 °C; power-up, leakage (worst of 27 and 85 °C), on-time and EFT at the domain's top
supply (EFT: worst of both supply ends and polarities in the full form). The two clamps are one layout, so
their stress figures are the same.

| cell | corner | view | HBM +2 kV rail | TLP 1.33 A rail | finger current | power-up | leakage | on-time | EFT recovery |
|---|---|---|---|---|---|---|---|---|---|
| clamp_3v3 | tt | sch / C / R+C | 4.06 / 4.06 / 4.40 V | 4.00 / 4.00 / 4.19 V | 0.29 / 0.30 / 0.29 mA/um | 31 / 48 / 55 nA | 18.5 / 19.0 / 19.0 nA | 1.71 / 1.76 / 1.78 us | 9 / 13 / 12 ns |
| clamp_3v3 | fast N, slow P | sch / C / R+C | 4.04 / 4.01 / 4.39 V | 3.92 / 3.92 / 4.11 V | 0.29 / 0.30 / 0.29 | 318 / 331 / 335 nA | 57.2 / 58.7 / 58.7 nA | 1.75 / 1.62 / 1.82 us | 9 / 10 / 13 ns |
| clamp_3v3 | ss | sch / C / R+C | 4.26 / 4.21 / 4.59 V | 4.05 / 4.05 / 4.25 V | 0.29 / 0.30 / 0.29 | 63 / 98 / 114 nA | 11.1 / 11.5 / 11.5 nA | 1.66 / 1.71 / 1.73 us | 12 / 10 / 12 ns |
| clamp_1v8 | tt | sch / C / R+C | as clamp_3v3 | as clamp_3v3 | as clamp_3v3 | 16 / 24 / 28 nA | 16.8 / 17.1 / 17.1 nA | 1.27 / 1.31 / 1.33 us | 24 / 10 / 36 ns |
| clamp_1v8 | fast N, slow P | sch / C / R+C | | | | 301 / 309 / 312 nA | 51.1 / 52.1 / 52.1 nA | 1.23 / 1.10 / 1.27 us | 11 / 14 / 16 ns |
| clamp_1v8 | ss | sch / C / R+C | | | | 32 / 52 / 60 nA | 10.2 / 10.4 / 10.4 nA | 1.26 / 1.30 / 1.32 us | 162 / 91 / 15 ns |

Limits: rail 5.0 V (worst margin 0.41 V, ss R+C), finger current 2 mA/um, power-up 10 uA, leakage 100 nA (worst
41 nA margin, fast N 85 °C), EFT recovery 10 us. The schematic column is the full form's where the two forms
differ (the quick form runs EFT at the top supply only and on-time at 27 °C only). Current capability (TLP
current at a 5 V rail averaged over 70–90 % of the pulse, C view): 1.83 A tt, 1.88 A fast N, 1.79 A ss.

**Folded clamp NMOS (`clamp_rows`) [sim].** The same 88 × 50 um fingers in two rows of 44 (every other row
mirrored, gate bars outward, the rows sharing the ring side between them), the detector and chain turned a
quarter in a 22 um column on their left: 86.59 × 106.64 um = **9234 um² (0.0092 mm², 66 um² or 0.7 % under
0.0093)** against 177.75 × 53.99 um = 9597 um² in one row. Three met3 plates, VSS | VDD | VSS; the two VSS
plates are joined by a 16 um met3 spine over the control column (0.67 A, the current of the plate the tile's
rail does not land on, at 42 mA/um). Magic merges same-named ports when it extracts, so without the spine LVS
passed while one plate hung on nothing inside the cell: a test now checks that each net's plates are one met3
shape. The source/drain paths shorten (pins to clamp drains and sources 0.051 + 0.053 Ω against 0.077 + 0.092
Ω) while the gate reaches the far row over a 100 um riser. HBM +2 kV on the R+C view: **4.45 V** tt, 4.64 V ss, 4.42 V
fast N (one row 4.40 / 4.59 / 4.39 V); 4.06 V C-only at tt. Recommended default: 2 rows (0.02–0.05 V of the 0.4–0.6 V stress margin buys the area within the tile's share and a near-square cell for the
tile's 140 um row). **Now the ClampParams default** (the 3.3 V clamp of the default tile): the tile's
rail stitches (12 um pitch) leave 28 via4 over the 86.6 um plate, and the tile adds stacks wherever the
plate is still free while the via4 are short of 42: 48 via4 and 900 via3 on VDDA, 130 / 2600 on VSSA
[measured, tile budget].

**The 1.8 V clamp of the default tile (default_1v8): 104 fingers of 42.5 um in one row** (4420 um, 0.5 %
more than 88 x 50 um): 199.76 x 46.49 um = 9287 um², a strip the tile lays across its trim interface
and bandgap (section 5.1); at 42.5 um the detector still sits above the chain ("stacked"), at 41.5 um
the clamp goes side by side (247.7 um long). Per finger 2 x 1.33 A / 104 = 25.6 mA, within the stripe
budget. Quick sign-off (`blockade signoff params/default.toml --block clamp --quick`, schematic / C,
both clamps, every row passed): clamp_1v8 stressed rail (worst of HBM and TLP) 4.05 / 4.05 V tt,
4.04 / 4.01 V fast N, 4.26 / 4.21 V ss (sch / C; the folded 3.3 V clamp 4.06 / 4.06, 4.04 / 4.00, 4.26 /
4.21 V); finger current 291 uA/um; power-up 15.9 / 24.3 nA tt, 302 / 311 nA fast N 125 C, 32 / 52 nA ss
-40 C; leakage at 85 C 16.9 / 17.2 nA tt, 51.4 / 52.4 nA fast N; on-time 1.07-1.31 us; EFT recovery at
most 44 ns (ss schematic). Full form with R+C extraction [sim, `blockade signoff params/default.toml --block
clamp --corners tt fast_n_slow_p ss`, every row passed]: stressed rail clamp_1v8 4.464 V tt, 4.428 V fast N,
4.653 V ss (one row of 88 x 50 um: 4.40 / 4.39 / 4.59 V), clamp_3v3 folded 4.445 / 4.415 / 4.638 V; EFT
recovery at most 24 ns (R+C), power-up at most 313 nA, leakage at most 58.7 nA (fast N 85 C), on-time
1.27-1.83 us. The trim interface's stress bench
uses both clamps' netlists: its worst receiver gate-source voltage is unchanged, 4.776 V tt, 4.842 V ss,
4.710 V ff (schematic), 4.767 V tt (C) [quick sign-off of trim_if, every row passed].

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
  2/0.5, vb bias: 3 series PMOS 0.42/20 (gates on vb) into the diode NMOS MBN 0.42/20, vb holding
  capacitor NMOS 10/10 (the vb bias below).
- Function [sim, schematic]: every level right at tt 27 C, ss -40 C and fastN/slowP 125 C at both
  ends of both supplies; worst delay 5.4 ns (ss, VDD1 1.62 V, VDD2 3.0 V); static current per channel
  (whole block / 5) at 27 and 85 C in the report, below the 100 nA row (thick-oxide leakage only).
- Load of T in the function bench: the bandgap itself (its TRIM inputs: an inverter and up to 16
  switch gates on TRIM0), not one switch gate. Worst delay with it [sim, schematic, one deck per
  supply case]: 5.84 ns schematic, 16.5 ns extracted (C only) (ss -40 C, VDD1 1.62 V, VDD2 3.0 V;
  with the old vb stack 5.81 / 13.6 ns);
  every level right at tt, ss -40 C and ff 125 C in both views. With the four supply cases and their four bandgaps in one deck the operating point
  failed (singular bandgap nodes; gmin and source stepping failed, ngspice fell back to its
  transient op), so each case now runs alone.
- **vb bias and power-up** (was open: the old bias, a stack of five diode-connected PMOS 0.42/20
  tapped two above VSS2, ran each device at 0.6 V, deep in weak inversion: 0.09 pA at ss -40 C,
  9 pA at tt [sim, op with gmin 1e-15], so after a 1 us ramp vb was 0.39 V at 10 us and 0.45 V (ss
  -40 C) / 0.78 V (tt) at 1 ms; until vb is up M2 cannot pull y low and T does not follow D. A
  3-device stack is fast but puts vb at VDD2/3 = 1.0 V, and every T stayed low at VDD2 3.0 V, ss
  -40 C).
  - **What vb must be.** M2 conducts with its source at 0 through RSD + RI + the driver NMOS (5 +
    2 kohm + the driver's Ron, tens of kohm at ss -40 C with VDD1 1.62 V on its gate): its current is
    about (vb - Vth2)/R_s, and it must beat P2 (0.42/4 at |Vgs| = VDD2: 6.5 uA at ss -40 C, 3.0 V
    [sim]). So vb - Vth2 >= about 0.2 V where Vth2 is highest (ss -40 C: Vth2 = 0.95 V [sim: M2 10/0.5
    draws 4 uA at Vgs 0.9 V, 28 uA at 1.0 V]). And M2 must be off with its source at VDD1min =
    1.62 V: vb < 1.62 V + Vth2 (body effect raises it) with margin. A fixed fraction of VDD2 cannot
    track Vth2; a diode NMOS at a set current can.
  - **Circuit.** vb is the gate-source voltage of a diode-connected NMOS MBN (0.42/20) fed by a
    current from VDD2 through three series PMOS 0.42/20 whose gates are on vb (one diode-connected
    PMOS of L = 60 um; the kit's pfet_g5v0d10v5 has no bin above L = 20 um). The PMOS run in strong
    inversion (|Vgs| = VDD2 - vb, about 1.9-2.5 V, against |Vtp| about 0.9-1.1 V), so the current
    moves with (VDD2 - vb - |Vtp|)^2 and mobility, not exponentially: 76-116 nA at VDD2 3.0 V,
    151-233 nA at 3.6 V over tt 27, ss -40, ff 27/85/125, slowN -40, fastN 125 and ss 125 C [sim, op,
    block with every D at 0]. MBN's L = 20 um puts it at about 4-5 uA/square, vb = 1.00-1.22 V at
    3.0 V and 1.17-1.37 V at 3.6 V (ss -40 C: 1.17 / 1.32 V; slowN -40 C: 1.22 V; fastN 125 C:
    1.00 V). MBN 0.42/4 (vb 1.03 V at ss -40 C, 3.0 V) left the receiver failing there (T stuck at VDD1
    1.62 V, 43 ns delay at 1.98 V [sim, function bench]); L = 20 um gave 5.8 ns. Two MBN in series (vb
    80 mV higher) made the block's operating point fail to converge at ff 125 C [sim, ngspice 45: gmin
    and source stepping failed], so one device. No ideal element: every part is a kit transistor.
  - **Static current.** The bias is shared: its whole current is charged to the five channels in
    rx_static_current_3v3 (VDD2 block current / 5): 46.5 nA per channel worst (ff 27 C, 3.6 V;
    33-47 nA over tt/ss/ff at 27 and 85 C, both views; the receivers' own leakage is 0.04-2.4 nA)
    against 100 nA [sim, quick sign-off].
  - **Power-up.** At the start vb = 0 and the PMOS have their whole VDD2 across them (about four
    times the settled current); vb's node is about 0.4 pF (MBC 100 um2, five M2 gates, the bias
    gates; hand: 160 um2 x 2.5 fF/um2), so C vb / I is a few us at worst, and M2 pulls y low once vb
    passes Vth2, before vb settles. **Requirement (rx_powerup): 50 us.** The trim code is only
    useful once the bandgap it trims has started, and the bandgap's start-up limit (row startup) is
    50 us from the supply ramp; a trim code that arrives later would make the system's start-up
    longer than that row allows, and one that arrives earlier gains nothing. **Bench**
    (`benches.powerup_deck`): both supplies ramped together from 0 (every node at 0, `uic`) in 1 us
    and in 1 ms, to both ends of each supply (four cases side by side), D from a register on VDD1
    (even bits 0, odd bits VDD1: the odd bits need M2), each T on one switch gate; measured: the time
    from both supplies inside their ranges until every T is within 10 % of its rail on the side D
    asks for and stays so; a T still wrong 100 us (twice the limit) after reports inf.
    [sim, quick sign-off run with both ramps] worst 54 ns (schematic, ss -40 C, 1 us ramp, VDD2 3.0 V
    and 3.6 V); 0 in every other case of both views (every T right before both supplies are in
    range), and 0 in every case of the 1 ms ramp, so the quick form runs the 1 us ramp only.
    Every full-form corner (tt, ff, ss, fastN/slowP, slowN/fastP, tt 125 C, tt -40 C; both ramps,
    four supply cases, schematic): worst 69 ns (slowN/fastP -40 C, 1 us ramp, VDD1 1.62 V, VDD2
    3.0 V) [sim]. Planted fault (test): the three bias PMOS each diode-connected, a weak-inversion
    stack like the old bias: 93 us at ss -40 C, VDD2 3.0 V, 1 us ramp [sim], over the row. The same bench on the old bias
    [sim, schematic, main before this change]: inf at ss -40 C with VDD2 3.0 V (both ramps), 135 us
    at 3.6 V with the 1 ms ramp, 34 us with the 1 us ramp, 1.5-3.7 us at tt: it catches the failure.
  - **Stress.** The bias gates sit between the rails: the stress note reports |vb - VDD2| and
    |vb - VSS2| (MBP0's and the PMOS bodies' gate voltage, MBN's and MBC's): at most 3.88 V and
    1.29 V [sim, quick sign-off, every event, ss/tt/ff]. The inner nodes of the
    series PMOS are not judged: with vb falling 5.2 V in 10 ns and VDD2 at 0 the model drove them to
    -22 V [sim, tt, the three PMOS alone], a quasi-static charge-partition artifact (the channel
    charge of a 20 um gate, about 60 fC per side, pushed onto a diffusion node of a few fF, with no
    transit time); the real node is held by its P+/N-well junction and the channel.

### 3.5 Diode pair and the ESD current rule

- One diode per direction. n diodes keep the grounds apart up to about n x 0.5 V of ground bounce;
  the bounce here comes from a 5-bit register and a small FSM, mA peaks on a few ohm and nH, so
  tens of mV [hand]. Each extra diode adds about 0.93 V at 1.33 A to the VDD1-to-VSS2 path.
- pw2nd_05v5 in 22 N+ fingers of 0.94 x 16.8 um hanging from a 0.5 um N+ spine, between P+ tap
  columns (area 368 um2, perimeter 824 um; was 24 fingers of 0.9 x 16 um, 368 um2, 859 um, 0.93 V at
  1.33 A [sim, tt]). The pair is 93.4 um wide instead of 99.2 um, which sets the block's width (section
  3.6); fewer, longer fingers need a wider stripe than the pitch holds: at 22 fingers the 0.84 um stripe
  just fits the 1.96 um pitch, at 21 it does not. 16.8 um is the shortest finger whose stripes keep
  their via1, via2 and contact counts (`diode_budget`). A first try at 17.4 um (381 um2, 851 um) stalled
  the extracted VDD1-to-VDD2 TLP+ event at tt under every option set (the time step stuck near 1 ns of
  118 ns), while the same deck ran through with the diode's area or perimeter moved by 3 %
  (368 / 851, 365 / 851, 381 / 859 um2 / um) [sim, ngspice 45]: a numerical fragility of that
  event, not a property of the diode. One piece of diffusion, so
  one element each way, in the netlist and in the extraction alike: 24 separate finger diodes in
  parallel cost the ND-mode bench 6x the Newton iterations of one element of the same area
  [sim: 12721 against 2103 iterations on the extracted netlist, same peak within 8 mV]. The
  fingers' length is set by the clamp block's current rule (J_ESD = 0.05 A/um2 per conductor and per
  cut, `blockade.clamp.layout`): 1.33 A over 22 fingers, half of each stripe's current along its
  met1 + met2 stripe (0.84 um wide), the rest through via2 straight into the VSS1 plate (lower half)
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
- Area [measured, layout]: 93.92 x 129.54 um = 0.0122 mm2, drawn for the tile (section 5.1): narrower and
  taller than the 101.46 x 104.60 um = 0.0106 mm2 before, since the tile has room up to the bandgap's
  133 um beside it and none across. The vb bias's 20 um long devices left a 25 um column right of the
  channels, mostly empty; they now lie in rows over the channels (each series PMOS in a row of its own,
  then the holding capacitor beside the diode NMOS), their met2 stubs running left over the channels to
  channel 0's track field, whose slots their nets share (the D/T and bus tracks of the other channels
  pass over them on met3). The three PMOS side by side were 7 um lower, but MBP2's stubs then ran 80 um
  over its neighbours and put 15 / 24 fF on the inner nodes bs1 / bs2 (one per row: 6.0 / 5.7 fF; the old
  column 4.8 / 4.2 fF) [Magic C extraction]; with them the extracted VDD1-to-VDD2 TLP+ event stalled at
  1 ns (the same deck with those capacitors removed ran through) [sim]. The diode pair of 22 fingers
  (3.5) then sets
  the width. Before: 101.46 x 104.60 um (100.83 um wide with the old vb stack; was 126.3 x 140.6 um = 0.0178 mm2;
  section 5 estimated 0.006 mm2 before layout). What took it down: (1) the tracks of a column's
  track field share slots: nets whose heights do not overlap take the same x (left-edge packing),
  10 slots where every net had its own (18); (2) devices stand side by side in rows (a narrow
  resistor beside a transistor; their met2 stubs pass over the left neighbour at heights kept clear
  of its terminals), so a column is 60 um of rows instead of 91 um of single devices; (3) two PMOS on
  one body net share their N-well (P1, P2, MOP on VDD2: no 2 um well spacing between them); (4) a
  column's devices abut the next column's track field (only met2/met3 there). That layout was set by
  the diode pair's band (2 x 47 um of fingers, the current rule) and the vb bias column's 22 um wide
  devices (L = 20 um).
- Quick sign-off of the 93.92 x 129.54 um layout [sim, `blockade signoff params/default.toml --block
  trim_if --quick`: Magic and KLayout DRC 0, latch-up rule clean, LVS clean, every row passed]: worst
  receiver gate-source voltage 4.775 / 4.767 V tt (schematic / C), 4.840 V ss, 4.710 V ff (before: 4.776
  / 4.767, 4.842, 4.710 V); delay at most 5.84 ns schematic, 16.9 ns C (ss; before 16.5 ns); 3.3 V static
  current at most 46.6 nA per channel (ff); power-up at most 54 ns (ss, schematic).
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
  R3/R1 = (dVBE/dT)/(dΔVBE/dT) ≈ 1.875/0.274 = 6.8 for N = 24 [hand]; the default R3/R1 = 380/56.8 =
  6.69 (R1 two parallel strings of 4 × 28.40 um, R3 10 × 38 um, all res_xhigh_po 1.41 um) was set by
  simulation so that the line fitted to VREF(T) at tt is flat (+0.3 ppm/°C; the box TC is then set by
  the curvature alone).
- Output: MO drives the ladder (RB 9 × 38 um + 2.4 um, then 31 steps of 1.53 um) to VSS; a 5-bit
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
- Mirror unit: since the Monte Carlo TC study below, 1.5/20 + 1.5/20 um in series (1.5/40, gate area
  60 um² against 80 of the 4/20 unit of variant D), drawn as two islands under one gate column.
- Compensation: 6 MIM units (10.8 pF) on NG. Loop gain, broken at MX's gate
  (`docs/hand/bandgap_loop.py`): 52.8 dB at DC, 45.0–45.2 dB at 1 kHz, unity gain 171–176 kHz, phase
  margin 54° at all five corners. (With the 1.5/40 mirror MD's gm is about 2.5 times lower and the PG
  pole moves down: 4 units, as before, left 43–44°; 5 units 49–50°.)
- Current: Iq 10.1–10.5 uA over corners, supply ends and −40/27/125 °C (limit 20 uA).

**Measured against the rows [sim, `blockade signoff --block bandgap` full form: 5 corners, both
supply ends, schematic and R+C extracted view, 40 Monte Carlo seeds; this revision: 1.5/40 mirror, 6 MIM
units].**
- TC at the process corners 22.1–24.6 ppm/°C schematic, 21.9–24.5 extracted (box, −40…125 °C in 5 °C
  steps, code 16; the fast-NMOS/slow-PMOS corner the highest). The bow of VBE's curvature sets it; the
  public SKY130 bandgaps quote about 19 ppm/°C typical, which this first-order core does not reach
  (curvature correction measured and not taken, below).
- TC, corner mc (worst of the 40 runs, each at its own trimmed code): **44.8 ppm/°C schematic (seed
  24; mean 28.8, σ 6.1, 13 of 40 above 30), 40.4 extracted (seed 10; mean 26.4, σ 4.5, 8 of 40 above
  30): the row misses** (below). CI (seeds 1..4): 37.8 schematic (seed 4), 27.5 extracted.
- Trim: LSB 0.421–0.422 % schematic and 0.436–0.437 % extracted (limit 0.44 %): the R+C extraction
  adds the poly contacts' resistance (Magic `contact pc,xpc 152000` mΩ) on top of the heads the kit
  model already holds, about 80 Ω per 2.4 kΩ step, so the step was shortened from 1.55 to 1.53 um.
  Range (smaller excursion) 6.02–6.27 % schematic, 6.46–6.71 % extracted; the fast-NMOS/slow-PMOS
  corner is the tight one (0.02 % of margin). Monotonic (5.06 mV smallest step). The centre sits about
  0.1 % low on purpose (1.1985 V at code 16, tt): the planted R1 fault moves VREF up by 0.6 % and the
  trim must still span ±6 % then.
- PSRR at 1 kHz 68.0–71.2 dB schematic, 66.5–69.0 dB extracted, with 10 Ω of supply source
  resistance (limit 50 dB; loop gain at 1 kHz 45 dB).
- Start-up at most 13.2 us (schematic) and 15.8 us (extracted) after a 1 us ramp (ss, 3.0 V; the two
  extra MIM units slow it by about 3 us), 0 after a 1 ms ramp (VREF is settled when VDD passes
  3.0 V); ST ends at about 1 mV (released).
- Iq 10.1–10.5 uA (both views, every corner, supply end and −40/27/125 °C).
- Monte Carlo, 40 seeds: before trim 3σ = 4.0 % (schematic and extracted; runs −2.5 to +3.0 %),
  inside the trim reach with 2 % to spare; after each run is trimmed to its best code, the largest
  error is 0.219 % (schematic) and 0.204 % (extracted) against the 0.3 % row (for information: uniform
  quantisation, section 6).
- Extracted view: the full form extracts R and C (`extresist`, about 36 600 resistors, most of them in
  the VSS and VDD meshes of the rings and taps), reduced exactly for DC by `runners/netreduce` (device
  terminals and ports kept); the benches then lump the VSS and VDD wiring resistance
  (`benches.supply_nets_lumped`: at 10 uA, 1 Ω is 10 uV) and give each hinted internal net (VA, VB,
  PG, ...) its name back on one of its kept terminals (`benches.named_nets_restored`; the reduction
  had removed the labelled nodes, and the .nodeset hints and the amplifier-input check need them).
  The quick (CI) form extracts C only. The full sign-off of the block took 41 min here (57 min of CPU)
on a shared machine.

**TC over the Monte Carlo runs: the tc row's corner mc [sim, `benches.run_mc_tc`; full form 40 seeds, CI
8 seeds].** The tc row is judged at the process corners and, since this revision, at the corner `mc`:
the worst box TC of the fixed-seed Monte Carlo runs (lib `mc`, mismatch on, the seeds of the VREF
Monte Carlo), each run swept −40…125 °C at its own trimmed code (the deck re-sets the trim inputs per
seed after its mismatch is drawn). The datasheet section "Bandgap TC over the Monte Carlo runs" lists
mean, σ, worst run and the runs above 30 ppm/°C. CI runs seeds 1..4 (two decks of two seeds; the
first four of the VREF Monte Carlo's eight) beside the corner decks (the VREF Monte Carlo runs beside the
typical-code sweep, so no phase waits), and the 1 ms start-up ramp at tt only (it gives 0 us at every
corner of the full form). Measured side by side on this shared machine (`signoff --block bandgap
--quick`, the commit before this revision and this one started together): 7.1 min wall for both; CPU
10.9 min before, 13.7 min now (the TC decks and the larger netlist: 36 mirror devices, Q2 as 24, six
MIM units). On a 2-core CI machine, where the CPU sets the time, expect about 1.4 min more; not measured
there. Fewer CI TC seeds (2) would take back about half of it.

*Where the spread comes from [sim, 40 seeds, schematic, code 16; `mult=1e6` on an instance switches
its mismatch off; a straight line fitted to each run gives its tilt (ppm/°C), the rest is its bow].*
Q2 was one instance with `m=24`, which draws one mismatch for all 24 devices, as large as Q1's; it is
now written as 24 devices (as drawn). With that, mismatch on in one group at a time, per-seed tilt
difference against the process-only runs (same seeds):

| Mismatch on in | tilt σ added | notes |
|---|---|---|
| none (process only) | 4.5 (σ of the tilt itself) | box TC 24.1 mean, 1.9 σ |
| PNPs | 6.1 | Q1 alone 6.0 |
| PMOS mirror (4/20 units) | 8.8 | M1/M2 7.0, MO/MD 4.7 |
| resistors | 7.2 | |
| amplifier pair and NMOS load | 4.3 | |
| all | 15.6 (tilt σ 15.7, mean −4.6) | box 29.2 mean, 6.0 σ, worst 52.4 |

- PNP: one pnp_05v5_W3p40L3p40 has a VEB mismatch of 0.38 % of kT/q at 27 and 125 °C and 0.6 % at
  −40 °C (60 seeds, 0.04–10 uA, nearly independent of current), not the 0.22 % of the model's `mm_is`
  alone: the kit scales XTI = 5·(1 + mm_is) and bf, ise, vaf with `mm_bf` (models_bjt.spice), so the
  error is not proportional to T and tilts VREF. Q1's Is +1 % tilts it by −5.7 ppm/°C.
  Lead 2 (Q1 of several devices): the error that counts is σ·√(1/m1 + 1/m2)/ln(m2/m1); with the 25
  inner sites of the 7 × 7 array, 1 + 24 gives 0.32 σ and 4 + 20 gives 0.34 σ: no gain without more
  devices (an 8 × 8 array with 4 + 32 inside its dummy ring gives 0.255 σ for about 6.4 um more width,
  about 860 um²).
- Mirror (lead 1): the 4/20 unit is not in weak inversion: at 0.54 uA its gm/Id is 4.6 /V (tt, 27 °C;
  5.3 at ss −40 °C, 4.1 at ff 125 °C), Vsg − Vth 0.41 V. The PNP branch amplification is real: a 1 mV
  gate shift on M2 tilts VREF by −10.3 ppm/°C, on M1 by +2.9, on MO by +7.6 (the output mirror's
  error changes with gm/Id over temperature); on MD by 0. At about the same gate area a 1.5/40 unit (two
  1.5/20 in series, 60 um² against 80) runs at gm/Id about 1.8 /V (1 mV on MO moves VREF by −0.18 %,
  against −0.45 % with 4/20): 1 mV then tilts VREF by +1.4 ppm/°C on M1, −5.2 on M2, +3.8 on MO. Headroom at ss, −40 °C, 3.0 V: Vsg 2.01 V, PG 0.98 V, the tail PMOS keeps
  0.97 V across it against a saturation voltage of 0.71 V (two series devices).
- Resistors: 1 % of R1 tilts VREF by 15.9 ppm/°C, 1 % of R3A by −5.3; R1 is 8 segments of 1.41 × 28.4 um
  (σ about 0.26 %).
- Amplifier: the kit gives the thick-oxide MOS a threshold mismatch only; the input pair's offset is
  then nearly constant (trimmed out); a load current error of 1 % (input pair in weak inversion) is a
  PTAT offset and tilts by 9.8 ppm/°C. A 4/20 load cut the all-mismatch tilt σ from 14.0 to 12.8 but
  widens the block to 169 um (it no longer fits over the PNP array): not taken.
- Bow: the kit's XTI = 5 against a PNP current that grows as T/R(T) (res_xhigh_po tc1 −1470 ppm/°C)
  leaves the VBE curvature that sets 22 ppm/°C at every corner; a box TC under 30 ppm/°C then needs a
  tilt under about 14 ppm/°C (box ≈ bow + t/2 + t²/(16·bow) for a parabola of box bow and a tilt t).

*Curvature correction (lead 3), measured and not taken.* Malcovati's current-mode correction (M3, four
mirror units, into Q3, two PNPs; R4A from VA and R4B from VB to Q3's emitter, 76 um each; R1 re-set to
33.7 um for zero tilt) removes most of the bow at tt: 22 → 10.3 ppm/°C residual, box about 10–14 ppm/°C.
Over the 40 seeds it doubles the spread: tilt σ 25.7 (Q3 one instance) and 26.3 (Q3 as two devices),
worst run 54 and 70 ppm/°C, 13 and 11 runs above 30; the process-only tilt σ grows from 4.5 to 9.3.
Why: Q1's VBE error enters the PTAT loop (through ΔVBE) and the correction current (VBE1 − VBE3)/R4 with
the same sign, about (1 + R1/R4) = 1.9 times its old weight, and Q3 and M3 add their own; the kit's
XTI = 5 needs a strong correction (R4 about R1). Taking the PTAT-biased VBE from Q2's averaged emitter
instead (R4 from QB to a Q3 of 24 ring devices fed by two mirror units) keeps Q1 out of it but reached
a bow of 16 ppm/°C only (R4 20–80 um). A correction that pays off needs the PTAT-loop errors down first.

*What was built [sim, 40 seeds, schematic, code 16, same decks as the bench]:*

| Variant | TC mean / σ | worst (seed) | runs > 30 | tilt mean / σ |
|---|---|---|---|---|
| before (4/20 units; Q2 one instance) | 29.7 / 6.8 | 51.0 (17) | 15 of 39 | −3.2 / 17.6 |
| Q2 as 24 devices | 29.2 / 6.0 | 52.4 (12) | 14 of 38 | −4.6 / 15.7 |
| + mirror units 2/40 | 28.8 / 4.9 | 41.2 (29) | 12 of 40 | +3.6 / 14.0 |
| **default: 1.5/40 units, R1 28.40 um** (4 MIM units) | 28.7 / 4.7 | 39.9 (29) | 13 of 40 | +1.0 / 14.2 |
| default, sign-off bench (6 MIM units, each run at its own code) | 28.8 / 6.1 | 44.8 (24) | 13 of 40 | |
| the same, extracted R+C | 26.4 / 4.5 | 40.4 (10) | 8 of 40 | |

(Seeds that missed: 7 in the first row, 2 and 7 in the second, in this study's own retries; the bench
has a third solver set and reports every seed. Two more MIM units in the netlist change the order in
which the devices draw their mismatch, so a seed is another sample there: 39.9 and 44.8 are two
samples of one spread. Before this revision the extracted view gave 27.6 / 5.3, worst 42.4, 11 of 40.) The default's corner TC is 22.3 ppm/°C at tt
(tilt +0.3). So the Monte Carlo worst run fell from 51 to 40 ppm/°C, and the row still misses: the bow
(22) plus a tilt σ of 14 leaves about a third of the runs above 30. What would make every run pass:
tilt σ under about 10 together with a curvature correction that adds no PTAT-loop error (box ≈ tilt +
residual bow): a larger PNP array (Q1 of 4 + Q2 of 32), R1 of twice the area, a longer amplifier load,
then a correction whose PTAT-biased VBE comes from averaged devices; each costs layout area that this
block does not have at 0.0165 mm² (below).

**Planted fault: PTAT resistor mis-sized [sim].** 1 % of R1 tilts VREF(T) by about 16 ppm/°C and adds
about 8.5 ppm/°C to the box TC (with a bow of 22 ppm/°C a tilt t adds about t/2 + t²/(16·22)). Recomputed
for the 1.5/40 mirror and R1 = 28.40 um [sim, schematic, 3.3 V, an operating point every 5 °C]: R1 −1 %
(28.115 um) gives 29.75 ppm/°C at the slow-NMOS/fast-PMOS corner, under the limit, so it is not
enough; R1 −1.25 % (28.40 → 28.045 um, `FAULT_R1_SCALE` in tests/test_bandgap.py) gives 33.3 (tt),
32.7 (ss), 33.8 (ff), 35.8 (fast NMOS/slow PMOS), 32.1 (slow NMOS/fast PMOS) ppm/°C: fails the
30 ppm/°C row at every corner, while VREF moves by +0.6 % only (the trim range keeps its ±6 %). A
larger error moves VREF out of the trim's reach as well; a 10× error is not needed. The test runs the
fault at tt/ss/ff at both supply ends (TC, Iq, trim rows) and at tt (PSRR, start-up): the tc row fails
at each, every other row keeps its state. The fault is a deterministic tilt of about +20 ppm/°C; the
Monte Carlo tilt σ is 14 ppm/°C, so the row catches it at the corners, not in a population of parts.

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
16 486 um² (124.0 × 132.9 um; 16 550 um², 124.5 × 133.0, before the 1.5/40 mirror): PNP array 7 × 7 at
6.44 um pitch (Q1 centre, Q2 the 5 × 5 square, 24 dummies) 1 991 um²; core resistors (R3A, R3B, RB,
R1A, R1B interleaved mirror-symmetrically, one dummy row at each end) 3 311 um²; ladder and switch tree
1 709 um²; two mirror stacks of 24.9 × 39.5 um (each unit of two series devices is a serpentine of two
1.5 um islands under the one 20 um gate column, so every source/drain region lies at the column's edge,
within the 15 um of the latch-up rule LU.3 from the N-tap ring: drawn as two gate columns, the series
node of the middle units was 22 um from it and Magic reported 5 LU.3 errors; the VDD regions above the
bottom island leave on a bus line of their own, `layout/stack.py`); the other MOS stacks and the
routing channel the rest; the MIM array sits on met3/met4 over the lower band. Pins are met3 pads on the top edge, side
by side (signals 1.6 um, supplies 3.6 um for the tile's 0.1 A branch via3), each on a met3 riser from
its channel track; the supply pads sit right of the MIM's met4 so that a tile branch from a rail below
passes no block met4. Magic full DRC 0, KLayout sky130A_mr.drc (feol, beol) 0, latch-up rule 0,
netgen LVS unique with sizes.

**Area: what bounds it [measured with the generator].** The start-up sense NMOS moved from the shelf
over the resistors to the one over the PNP array (16 938 → 16 550 um², −3.1 um of height); the 1.5/40
mirror and the shorter output resistor took it to 16 486 um². 0.015 mm² needs another 1 490 um²: at
this height a width of 112.8 um (−11.2 um), or at this width a height of 121.0 um (−11.9 um). The Monte
Carlo TC study above asks for more area (PNPs, R1, amplifier load), not less.
- Width is the lower band: ladder and switch tree 27.7 + PNP array 45.0 + resistor array 44.1 um, two
  1 um gaps, the pin-track column and the MIM's clearance (124.5 um). The upper band (two mirror
  stacks and the amplifier, each about 24 um wide, then the pull-up chain and the PMOS inverters) is
  about 117 um.
- Height: resistor array 75.1 um (39 rows and 2 dummy rows at 1.83 um), the kick NMOS's shelf over it
  4.3 um (23.2 um wide, L = 20 um: it finds no gap between the stubs over the PNP array or the ladder),
  the channel about 9 um, the upper band 43.5 um (the amplifier pair in its TAIL well; the mirror
  stacks are 39.5 um).
- Balanced bands (a mirror stack down, the PNP array up: about 108 and 101 um wide, about
  0.0145 mm²) would meet the target if the seven small stacks (load, MX, start-up, inverters: 4–23 um
  wide, 566 um² together) had a place: over a mirror stack its gate stub and bus lines leave gaps of
  7–9 um, so they become columns of their own (196 um wide), and the channel router found a vertical
  cycle (PG, VA, VDD, VSS) in the orders tried. Kick at L = 10 um fits over the PNP array but then
  the NMOS inverters do not.
- Fewer, longer resistor rows: r1_l and r3_l must be equal or 2.7 um apart (shared head columns),
  which forces R3/R1 = 6.67 instead of 6.70 (about +4 ppm/°C at every corner) unless the core is
  re-balanced; narrower resistors (r_w 0.69) would save about 1 900 um² but double the resistor
  mismatch, which already adds 7.2 ppm/°C of tilt σ to the Monte Carlo TC (above).
So 0.015 mm² needs a floorplan with room for the small stacks (gate stubs at a column's end, or the
small stacks folded to about 12 um), not a denser drawing of the same parts.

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
  nearer, so a plain search lands one-sided (0..1 LSB). The controller keeps VREF(X) on the
  comparator's second input capacitor (HOLD state), moves to Y (MID state) and asks whether the mean
  (VREF(X) + VREF(Y))/2 is above the reference; it keeps the lower-VREF code of the bracket if so, the
  higher one if not. Two more cycles; the quantisation error is then ±LSB/2.
- Cannot reach: a move wanted past code 0 or 31 from that end gives FAIL with the code pinned there.

**Comparator: auto-zero instead of area [hand + sim].** The first comparator met the 0.9 mV offset
row by size alone (a 720 um input pair, 0.093 mm², more than the tile's whole 0.06 mm²). The
comparator now cancels its offset: input capacitors CA, CB (MIM) whose top plates the switches put on
INP (VREF) or INN, three resistor-loaded PMOS gain stages joined by coupling capacitors, and a
decision OTA. During auto-zero (AZ = 1) thin-oxide switches tie every stage's inputs (P/N, Q/R, U/V)
to INN: the offset of stages 1 and 2 (times their gain) is stored on the coupling capacitors after
them; stage 3's and the OTA's are divided by the gain before them. Then the inner nodes float and
the comparator sees only the move of its top plates: V(P) − V(N) ∝ ΔTA − ΔTB.
- Phases, from calib_ctrl.v's clock and state: a decision auto-zeroes while clk is high (the first
  half-period after the edge, while the new code settles) and compares while it is low (SELA = 1: CA
  on VREF). HOLD auto-zeroes with CB on VREF(X) and releases the inner nodes half a clock before the
  code moves; MID puts CA on VREF(Y) and CB back on INN half a clock later:
  V(P) − V(N) ∝ VREF(Y) + VREF(X) − 2 INN (the capacitors are linear: only the end points count).
  The first version released the inner nodes on the same edge that moved the code: VREF moved while
  the auto-zero switches were still turning off, and the stand-in loop landed on the far code of the
  bracket (start 31, reference 0.3 of a step above code 16: code 17).
- Order of the switches: CA's switches are gated by a NAND of SELA and AZN, so CA leaves INN only
  after the inner nodes float (bottom-plate sampling), however the phase edges skew.
- OTA reset (MNR, a thick NMOS from N2 to VSS2, gate SAN): the OTA's output is held low, and the
  common source's O1 high, unless the comparator compares (SAN low: CA on INP, inner nodes
  floating). While the chain's input is zero (auto-zero, HOLD's second half) a balanced OTA and
  common source sit at full gain, and the extracted layout oscillated there (see Extracted view).
- Residual offset (what auto-zero leaves): the mismatch of the switches' charge injection and of the
  capacitors, and stage 3 + OTA offsets divided by the gain before them. Monte Carlo (tt_mm, 40 fixed
  seeds, trip point = mean of a rising and a falling ramp through INN): input capacitors 484 um² with
  coupling capacitors 144 um²: 0.18 mV 3σ; 256/64 um²: 0.32-0.34 mV, whatever the pairs (20 or 10 um
  wide first stages, 40/2 or 10/1 um third stage): the injection, not the pairs, sets it. The
  defaults are 255.6/63.9 um² (14.2 × 18.0 and 6.8 × 9.4 um, shaped to the columns they lie over;
  9 × 28.4 um gave the same 3σ to the uV, 40 seeds). Final circuit: **0.542 mV 3σ**, mean +16 uV;
  the gain stages' pairs in 4 fingers (5.5 um tall instead of 8, for the area) cost that against
  0.457 mV with 2 fingers (same seeds; the earlier 0.38 mV had other draws: the seeds draw per
  device, and the circuit has more devices now).
- kT/C (not in the Monte Carlo): C ≈ 0.57 pF on each input node (MIM about 2 fF/um² plus the
  gate and wiring), sqrt(kT/C) = 85 uV per node, 120 uV rms differential, 0.36 mV at 3σ; with the
  mismatch part sqrt(0.36² + 0.54²) = 0.65 mV.

**Midpoint accuracy [sim, `benches.run_midpoint`, schematic].** The HOLD/MID sequence as the
controller drives it, a 5.1 mV bracket either way round, the trip point the mean of a rising and a
falling ramp of VREF(Y): the decision flips where (VREF(X) + VREF(Y))/2 crosses INN within 0.3 uV at tt, ff 125 °C and ss −40 °C
(the capacitors are linear; what is left is the comparator's own offset, the same for every
decision). With capacitor B left on INN in HOLD (planted fault) MID compares VREF(Y) alone and the
threshold moves by a quarter step; the CI test catches it.

**Extracted view [sim, parasitic C; static threshold = bisection of the input step at which a
decision flips, no mismatch].** After auto-zero the stages' inputs float, so each half of a pair
must see the same capacitance to everything that moves. The router fences each floating pair (P/N,
Q/R, U/V) on both sides with a quiet track, gives both halves tracks over the same heights and keeps
their met2 0.5 um further from other met2 (the first layout, without this: 0.9 mV).
- The earlier layout's **+1.05 mV at ss −40 °C** (tt +0.27, ff −0.27 mV) was not slow settling but
  an oscillation during auto-zero: with both inputs tied, the OTA and the common source sit balanced
  at full gain, and 1.06 fF from O1 to D2B closed a loop through C3B and the auto-zero switch into
  the third stage (D3A − D3B ±30 mV at ss, ±0.8 mV at tt, from the operating point on); the decision
  depended on where the oscillation stood when AZ fell. Removing the O1 capacitances from the
  extracted netlist stopped it (D3 within 1 nV), so did a reset of the OTA's output (then tt −0.20,
  ff +0.08, ss +0.08 mV on the same layout). The lead of raising the stages' current k-fold with R/k
  (the gain I R / (n VT) kept, the time constant / k) did not move it: 4 units into 14 um −0.86 mV,
  8 units into 7 um −1.05 mV at ss. The settling is in fact fast: 230 kOhm × (35 fF of wiring + the
  128 fF coupling capacitor) < 40 ns against 10 us phases (the bias unit is 2.9 uA at tt, the loads
  230 kOhm for 28 um).
- The reset first gated by AZ left one more loop: in the closed loop the extracted comparator
  oscillated at 11 MHz in HOLD's second half (AZ = 0, SELA = 0, zero input: O1 and O2 rail to rail,
  all stages' common mode ±65 mV) through the shared bias line PB (2.7 fF from O1, PB ±34 mV) and
  the tails: 5.5 times the schematic's time points (8661 against 1582, start code 17, tt). Gated by
  SAN the reset holds whenever the comparator does not compare.
- New floorplan (signal order, O1 and N2 two columns from the first stages' floating nodes) and the
  AZN coupling: P's stub to its track ran 0.63 um further along its switch's gate stub (AZN) than
  N's, 0.08 fF more from AZN, which swings 1.8 V onto 0.57 pF when the inner nodes let go: 0.25 mV
  (measured −0.23 mV at tt; 16 uV with the P/N capacitances to moving nets removed). Each floating
  node's stub now runs on to its partner's track: the same length beside the same stubs.
- Final layout (`benches.run_static_offset`): **tt −0.078 mV, ff 125 °C −0.047 mV, ss −40 °C −0.078 mV**
  (bisection step 31 uV; schematic +16 uV at all three). The ramp bench sees a little hysteresis on
  the extracted view (rising −19 uV, falling −150 uV at tt), so the extracted figures are static ones.

**Area [layout].** 94.4 × 52.0 um = **4906 um² (0.0049 mm²)**, from 5915 um²; the 0.003 mm² asked
for this cell is not met. Five columns in the signal's order backwards: 1.8 V phase logic and
down-shifter; OTA, its reset, common source, 3.3 V inverter and CA/CB's switches; bias, tails and the
third stage with its auto-zero switches (C3A/C3B over them); the first two stages with theirs
(C2A/C2B); the resistors with CA/CB over them. What came off: the switch column (its 10 lanes of
floating-pair fences: the auto-zero switches sit with their stages), devices that carry no floating
node two to a row (the right one rises until its terminals clear the left one's), the gain stages'
pairs in 4 fingers, the bias string in 4 × 20 um segments and the resistor strings' inner nodes and
the loads' VSS2 joined in met1 where they are (no track), CA/CB 14.2 × 18.0 um over a 10-segment
resistor row, the fences carrying the quiet net's own terminals. The met3 track fields are still
about 37 % of the width (55 lanes): every terminal goes to a track of its column's field. What would
reach 0.003 mm²: multi-device parts in shared rings with terminals on one edge and a routing channel
between rows (as the bandgap's layout.stack + layout.channel), instead of one ring and one track
per terminal.

**Comparator current [sim, schematic op, AZ high].** IDD2 29 uA at tt, 23 uA at ss −40 °C / 3.0 V,
36 uA at ff 125 °C / 3.6 V (10 bias units: bias, 3 × 2 stage tails, 2 OTA, 1 common source; the
inverters draw only while they switch), IDD1 below 1 nA. Not a row; the bandgap row is 20 uA. The
earlier circuit drew the same bias, but with a balanced OTA (no offset, as in the extracted view) its
common source sat mid-rail and the 3.3 V inverter drew 57 uA more (86 uA at tt): the reset also
removes that.

**Budget again.** LSB 0.425 % (5.1 mV, bandgap trim_coarse_l): 0.2125 % + midpoint error + offset.
Offset: extracted systematic 0.08 mV at every corner, plus the mismatch 0.54 mV 3σ (schematic Monte
Carlo) and kT/C 0.36 mV 3σ (root-sum-square with the mismatch: 0.65 mV): 0.2125 % + 0.73 mV / 1.2 V
= 0.273 % at tt, ff and ss, inside 0.3 % (the midpoint error is a few uV).

**Closed loop [sim, `benches.run_cal_lands`, schematic comparator, trim interface and bandgap as
transistor netlists].** Full form: all 32 start codes at tt (27 °C, 3.3 / 1.8 V), ff
(125 °C, 3.6 / 1.98 V) and ss (−40 °C, 3.0 / 1.62 V), and start code 0 for the Monte Carlo seeds 1..40
(lib `mc`: process and mismatch of every device, 27 °C). Every one of the 136 runs reaches DONE inside
±0.3 % (**cal_lands: worst 0.222 %**); tt lands on code 16
from every start code (worst 0.083 %, VREF 1.199005 V), ff on code 17 (worst 0.058 %, 1.199302 V), ss
on code 17 (worst 0.031 %, 1.200376 V); the 40 Monte Carlo seeds on codes 11 to 22, worst **0.222 %**
(seed 6, VREF 1.197338 V); 6 to 17 clock
cycles from start to DONE (20 us clock: at most 340 us). One run takes 90-120 s of CPU at tt (about 1700 time points of 1535 equations; start code
0 twice start code 17). ngspice aborted some runs at ss and in the Monte Carlo with "timestep too
small" on nodes of the bandgap's trim switch tree (ss: start codes 3, 4 and 7 with the default solver,
7 of 27 with KLU, which is why KLU is not used; Monte Carlo seeds 1, 19 and 35 with every option tried,
at the end of a code bit's 0.2 us ramp: gear, itl4, reltol, gmin, rshunt); `run_cal_lands` runs an
aborted deck again with `method=gear`, then gear with itl4 = 1000 and reltol = 2e-3, then with the
code bits ramping in T/50 = 0.4 us, and says so in the note: ss start code 3 with gear lands on code
17 at 1.200375 V like its neighbours; seed 2 run again with rshunt gave the same VREF to 1 uV.
How this session ran it (the shared machine at load 35-60,
4-7 workers): in parts through `run_cal_lands`, about 3.5 h of wall time in all. tt start codes 8-31
(but 15, 23, 29-31) and ff 0-28 (but 15) come from a run of the same schematic whose reset was still
gated by AZ; it differs only in HOLD's second half, whose comparator output the controller does not
use, and tt codes 0-7 run with both gates gave the same VREF to 1 uV and the same DONE times. Every
other run is of the final circuit; 25 of the ss runs used KLU (it gives the same time points where it
converges).

**Extracted closed loop.** The extracted comparator (parasitic C; Magic's R+C extraction of this cell
still stops in `extresist`, signal 11, on the new layout too) in the loop with the trim interface and
the bandgap as schematic netlists, tt, start codes 0, 16 and 31 (the full form's set): DONE in 16, 6
and 14 cycles, all on code 16, VREF 1.199004, 1.199003 and 1.199003 V (worst 0.083 %; the schematic
loop gives 1.199005 V), 520 s of CPU for the three on the shared machine (load about 50). Before the
reset was gated by SAN, the run from code 17 took 8661 time points against the schematic's 1582 (the
11 MHz oscillation in HOLD), and the one from code 0 did not finish in the runner's 900 s; now 1898.
ff and ss on the extracted view were not run in this session (the full form runs them).

## 5. Tile area budget [hand; estimates before layout]

| Block | Content | Estimate |
|---|---|---|
| clamp_3v3 | NMOS 88 × 50 um at L 1 (pitch about 1.9 um → 167 × 52 um) + ring; chain about 700 um of W; R 8 × 45 um; C 340 um² | 0.012 mm² |
| clamp_1v8 | same | 0.012 mm² |
| trim_if | 5 bits × 2 nets × (driver, R1, GC pair, 2 gate R, level shifter, rings); diode pair | 0.006 mm² |
| bandgap | layout generated (section 4): 49 PNPs with dummies, 1.5 mm of xhigh_po line, mirror/amplifier stacks, 62 switches, MIM 7.2 pF on top | 0.01655 mm² (measured) |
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
**The default tile [measured, layout; Magic/KLayout DRC, flat LVS, density, LEF, latch-up: tests/test_tile.py
`test_default_tile_signs_off`]: 308.52 x 189.33 um = 0.05841 mm² against 0.06 mm² (97.4 % of the row),
with the 94.4 x 52.0 um comparator (section 4.1) and the 124.0 x 132.9 um bandgap (section 4).**

    y 189.3 +------------------------------------------------------------------------+ signal pins (met4)
            | met3 tracks (5.8 um)                                                   |
    y 183.5 +-------------------------+----------------------+----+-----------------+
            | bandgap                 | trim_if 93.9 x 129.5 |    | clamp_3v3       |
            | 124.0 x 132.9           |                      |    | folded, 2 rows  |
            |                         |                      |    | 86.6 x 106.6    |
            |                         |                      |    | (VSSA, VDDA     |
            |                         |                      |    |  rails across)  |
    y 54.0  |                         +----------------------+----+-----------------+ y 54.0
    y 48.5  +-------------------------+-----------------+  cal_comparator           |
            | clamp_1v8: one row, 104 x 42.5 um fingers  |  94.4 x 52.0             |
            | 199.8 x 46.5 (VSSD, VDDD rails across)      |                          |
    y 0     +---------------------------------------------+--------------------------+
           x 0                    124.0  126.0        199.8 201.8      221.9       308.5

| block | size um | area um² | share of the 0.06 mm² row |
|---|---|---|---|
| clamp_3v3 (88 x 50 um fingers, 2 rows) | 86.59 x 106.64 | 9234 | 15.4 % |
| clamp_1v8 (104 x 42.5 um fingers, 1 row) | 199.76 x 46.49 | 9287 | 15.5 % |
| trim_if | 93.92 x 129.54 | 12166 | 20.3 % |
| cal_comparator | 94.37 x 51.99 | 4906 | 8.2 % |
| bandgap | 124.01 x 132.94 | 16486 | 27.5 % |
| blocks | | 52079 | 86.8 % |
| tile (gaps, the 5.8 um track channel, edge) | 308.52 x 189.33 | 58412 | 97.4 % |

The steps below were measured with the earlier comparator (82.4 x 71.8 um) and bandgap (124.5 x 133.0
um), which gave 308.97 x 187.27 um = 0.05786 mm² in the floorplan drawn in the first column of step 4;
with the lower, wider comparator the floorplan search puts the 1.8 V clamp along the bottom instead.

What took the tile from 0.0714 mm² (both clamps in one row of 88 x 50 um, 312.3 x 228.6 um) to 0.0579:
1. **The 3.3 V clamp folded (`clamp_rows = 2`, now the ClampParams default)**: a near-square 86.6 x 106.6 um
   cell that stands on the comparator beside the other blocks (180.4 um, the height of the rest). With
   the 1.8 V clamp still 88 x 50 um in one row: 316.5 x 201.0 um = 0.0636 mm².
2. **The track channel**: tracks 0.5 um wide at met3's 0.3 um spacing (a via3 with its 0.09 um
   enclosure under a riser; they carry signals only), 0.5 um above the blocks, the tile's edge 0.8 um
   (EDGE) above the last track or a block with top-edge pins: 5.8 um for six tracks where it took 12 um
   (1 um tracks at 0.4 um, 2 um gaps, a 2 um pin length above the blocks): 316.5 x 194.8 um = 0.0616 mm².
3. **The 1.8 V clamp reshaped (default_1v8: 104 fingers of 42.5 um, 4420 um against 4400 um, one row)**:
   its strip lies across the trim interface and the bandgap on the bandgap's 133 um; 42.5 um fingers
   make it 7.5 um lower than 50 um ones (46.5 against 54.0 um), and it still holds the detector above
   the chain ("stacked" floorplan; at 41.5 um or less the clamp goes side by side, 248 um long):
   316.5 x 187.3 um = 0.0593 mm².
4. **The trim interface narrower, taller (section 3.6)**: 93.9 x 129.5 um instead of 101.5 x 104.6 um (its
   height is free up to the bandgap's 133 um beside it): 309.0 x 187.3 um = 0.0579 mm².
Both clamps folded, both in one row and the other combinations (before step 4): (2, 2) 0.0677, (1, 1)
0.0671 mm² (with the 1.8 V clamp's 104 x 42.5 um fingers; 0.0692 / 0.0714 mm² before the channel
change). Folding the 1.8 V clamp as well does not pay: the two folded clamps' rails cannot share
heights, and 88 x 50 um in two rows is 99 um of control column tall either way.

What bounds it now (measured on mocks of the blocks, `floorplans` only): the row under the 1.8 V clamp
is trim_if + bandgap = 220 um wide, the 3.3 V clamp and the comparator beside it 86.6 um; the 1.8 V clamp
above them. The next levers:
- trim_if narrower still: its width is now the diode pair's (2 x 22 fingers side by side, 93.4 um); side
  by side the pair cannot go much below 92 um (fewer, longer fingers need wider stripes and a wider
  pitch), stacked one of its grounds splits into two plates. A mock trim_if of 85 x 125 um gives 300.0
  x 187.3 um = 0.0562 mm².
- the bandgap and the comparator at their targets (124 x 121 um, 60 x 50 um), the other blocks as now:
  308.5 x 183.0 um = 0.0565 mm², 86 % blocks (the 1.8 V clamp along the bottom under the comparator,
  trim_if and bandgap above it); tests/test_tile.py `test_floorplan_packs_smaller_blocks_tighter` holds
  that such a tile is smaller than today's with less than a fifth of it between the blocks. The trim
  interface's 129.5 um then sets a row's height: a lower one pays once the bandgap is lower.

Parameter sets of whole tiles (tests/cases/tiles, tests/test_paramsets.py: each within the row, its
stress budget held; `fingers` DRC+LVS in CI, all three under `full`): detector (both detectors' 360 um
resistor as 12 segments of 30 um) 311.8 x 187.3 um = 0.0584 mm²; fingers (1.8 V clamp 100 x 44 um, detector
capacitor 8 x 5 um) 308.5 x 188.8 um = 0.0582 mm²; large_clamp (1.8 V clamp of 120 fingers of 42.5 um)
309.0 x 187.3 um = 0.0579 mm² (with the earlier comparator and bandgap; with the present ones detector
311.4 x 189.3 um = 0.0589, fingers 316.3 x 187.9 um = 0.0594, large_clamp 316.3 x 186.4 um = 0.0590 mm²). Their clamps' quick sign-off [sim, `blockade signoff <set> --block clamp
--quick`, DRC/LVS/latch-up clean, every row passed]: fingers: worst stressed rail 4.26 / 4.21 V (sch / C,
ss), EFT recovery at most 93 ns; detector: 4.26 / 4.22 V, at most 95 ns; large_clamp: 4.30 / 4.19 V, at most
20 ns (a first run at load average 50 reported 29.9 us at tt, C view: its first two option sets timed out and
the looser third one left a noisy end current; the first option set run alone recovered in 20 ns). The sets as they were (0.69 um detector resistor 8 x 90 um; 1.8 V clamp 110
x 40 um; 3.3 V clamp of 120 fingers) gave 0.0857, 0.0631 and 0.0634 mm² (with the 101.5 um trim interface).

History of the floorplan (build only): main's first blocks (comparator 2239 x 42 um) 0.380 mm²; the
calibration branch's first comparator 0.0695 mm²; blocks mirrored left to right (tried, not kept): none
of those floorplans routes (trim_if's VSS2 branch, peak current, 31.5 um of met4, finds 20.4 to 30.4 um
free).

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
| rx_powerup (new row, implied) | 50 us | §3.4: the trim code must reach the bandgap by the time the bandgap has started (row startup, 50 us); the old vb bias took milliseconds and never settled at ss −40 °C. |
| supply_1v8 | 1.62–1.98 V (kept) | 1.8 V ± 10 %. |
| tile_area | 0.06 mm² (kept) | §5: about 0.054 mm² estimated. |
