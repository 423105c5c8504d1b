* Hand analysis check: nfet_g5v0d10v5 Ion (Vgs=Vds=4.5 V) and Ioff (Vds=3.6 V) per um against L (W=10 um).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
XN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
XN2 d2 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.6 nf=1
XN3 d3 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.8 nf=1
XN4 d4 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1.0 nf=1
VD d 0 4.5
VD2 d2 0 4.5
VD3 d3 0 4.5
VD4 d4 0 4.5
VG g 0 4.5
.control
foreach t 27 85 125
  option temp=$t
  alter VG dc=4.5
  op
  let a=-i(VD)/10
  let b=-i(VD2)/10
  let c=-i(VD3)/10
  let d=-i(VD4)/10
  echo "CORNER T=$t Ion4v5/um L=0.5,0.6,0.8,1.0: $&a $&b $&c $&d"
  alter VG dc=0
  alter VD dc=3.6
  alter VD2 dc=3.6
  alter VD3 dc=3.6
  alter VD4 dc=3.6
  op
  let a=-i(VD)/10
  let b=-i(VD2)/10
  let c=-i(VD3)/10
  let d=-i(VD4)/10
  echo "CORNER T=$t Ioff3v6/um L=0.5,0.6,0.8,1.0: $&a $&b $&c $&d"
  alter VD dc=4.5
  alter VD2 dc=4.5
  alter VD3 dc=4.5
  alter VD4 dc=4.5
end
.endc
.end
