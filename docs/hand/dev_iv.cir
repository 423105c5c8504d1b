* Hand analysis check: nfet/pfet_g5v0d10v5 on-current and off-leakage per um (W=10 um, L=0.5 um).
* Run from a folder holding a copy of libs.tech/combined/spinit as .spiceinit:
*   sed s/CORNER/tt/ dev_iv.cir > run.cir; ngspice -b run.cir
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param vg=4 vd=4
XN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
XP dp gp vp vp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
VD d 0 4
VG g 0 4
VVP vp 0 3.6
VGP gp 0 3.6
VDP dp 0 0
.control
foreach t -40 27 85 125
  option temp=$t
  foreach v 4 4.5 5
    alter VD dc=$v
    alter VG dc=$v
    op
    let ion=-i(VD)/10
    echo "CORNER T=$t V=$v Ion_n_per_um= $&ion"
  end
  alter VD dc=3.6
  alter VG dc=0
  op
  let ioffn=-i(VD)/10
  let ioffp=i(VDP)/10
  echo "CORNER T=$t Ioff_3v6_per_um n= $&ioffn p= $&ioffp"
  alter VD dc=1.98
  alter VVP dc=1.98
  alter VGP dc=1.98
  op
  let ioffn=-i(VD)/10
  let ioffp=i(VDP)/10
  echo "CORNER T=$t Ioff_1v98_per_um n= $&ioffn p= $&ioffp"
  alter VVP dc=3.6
  alter VGP dc=3.6
end
.endc
.end
