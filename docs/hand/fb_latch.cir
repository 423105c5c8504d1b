* Hand analysis check (section 2.8): does the planted NMOS+PMOS feedback hold the clamp latched?
* Latched state: clamp gate = VDD, so the 88 x 50 um clamp NMOS (L = 1) conducts with Vgs = Vds = VDD and
* pulls the rail down against the supply's 10 ohm: VL solves Id(VL) = (Vsup - VL) / 10 ohm.
* Right after the pulse the first inverter's NMOS MN1 (8 um) has its gate on det, which still holds the
* pre-pulse rail Vsup (tau = 2.7 us), and fights MPFB (gate on inv2 = 0, source on the rail at VL). The loop
* holds while MPFB keeps inv1 above the second inverter's trip point Vt2 (32/96 um, on the rail VL):
* W(MPFB) > W_early = 8 um x In(MN1: Vgs = Vsup, Vds = Vt2) / Ip(per um: |Vgs| = VL, |Vds| = VL - Vt2).
* Within a few tau det decays to VL: the held state needs W(MPFB) > W_late, the same with MN1 Vgs = VL.
* W_late is necessary; W_early is sufficient but pessimistic (it ignores MNFB, which keeps inv2 low while
* the clamp gate is still high, and the gate's 13 pF, which bridges a short dip of inv1).
* Run: sed "s/CORNER/tt/" fb_latch.cir > /tmp/x.cir; ngspice -b /tmp/x.cir  (also ss, sf = fast NMOS, fs, ff)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
VSUP sup 0 3.6
RSUP sup vl 10
XCL vl vl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=1 m=88
* second inverter, input tied to output: its trip point on the rail VL
XN2 trip trip 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=10
XP2 trip trip vl vl sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.5 nf=10
* probes biased by alter: MN1 Vgs = Vsup, Vds = Vt2; PMOS per um |Vgs| = VL, |Vds| = VL - Vt2
VGN gn 0 1
VDN dn 0 0.5
XN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2
VSP sp 0 1
VDP dp 0 0.5
XP dp 0 sp sp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
.control
foreach t -40 27 125
  option temp=$t
  foreach vs 1.62 1.98 3.0 3.6
    alter VSUP dc=$vs
    op
    let vtrip = v(trip)
    let iclamp = ($vs - v(vl)) / 10
    set vl = "$&v(vl)"
    set vtrip = "$&vtrip"
    set iclamp = "$&iclamp"
    alter VDN dc=$vtrip
    alter VSP dc=$vl
    alter VDP dc=$vtrip
    alter VGN dc=$vl
    op
    let wlate = abs(i(VDN)) / (abs(i(VDP)) / 10)
    set wlate = "$&wlate"
    alter VGN dc=$vs
    op
    let wearly = abs(i(VDN)) / (abs(i(VDP)) / 10)
    echo CORNER T= $t Vsup= $vs VL= $vl Iclamp= $iclamp Vt2= $vtrip W_late= $wlate W_early= $&wearly
  end
end
.endc
.end
