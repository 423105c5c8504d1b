* Hand analysis check: VBE of diode-connected pnp_05v5_W3p40L3p40 at 2 uA (1x) and 2 uA into 8x.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
I1 0 e1 2u
I8 0 e8 2u
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
.control
foreach t -40 27 125
  option temp=$t
  op
  let vbe=v(e1)
  let dvbe=v(e1)-v(e8)
  echo "RESULT CORNER T=$t VBE(2uA)= $&vbe dVBE(N=8)= $&dvbe"
end
.endc
.end
