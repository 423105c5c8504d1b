* Hand analysis check: level-shifter drive. nfet_g5v0d10v5 Id at Vgs=1.62 V, Vds=1.8 V against
* pfet_g5v0d10v5 Id at Vgs=-3.6 V, Vds=-1.8 V (W=1 um, L=0.5 um); pfet Id at Vgs=Vds=-4.5 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
XN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
XP dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
XP2 dp2 gp2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
VDN dn 0 1.8
VGN gn 0 1.62
VDP dp 0 -1.8
VGP gp 0 -3.6
VDP2 dp2 0 -4.5
VGP2 gp2 0 -4.5
.control
foreach t -40 27 125
  option temp=$t
  op
  let idn=-i(VDN)/10
  let idp=i(VDP)/10
  let idp2=i(VDP2)/10
  let ratio=idn/idp
  echo "RESULT CORNER T=$t In(1.62)/um= $&idn Ip(3.6)/um= $&idp ratio= $&ratio Ip(4.5,4.5)/um= $&idp2"
end
.endc
.end
