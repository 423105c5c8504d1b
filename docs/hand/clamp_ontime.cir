* Hand analysis check: clamp on-time. VDD stepped 0 -> VMAX in 10 ns from a stiff source; on-time =
* time the clamp gate stays above half the rail. clamp.spice holds subckt CLAMP.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include clamp.spice
.option temp=TEMP
VDD vdd 0 PWL(0 0 10n VMAX)
X1 vdd 0 CLAMP
.control
tran 2n 6u
let half=v(x1.gate)-0.5*v(vdd)
meas tran ton WHEN half=0 FALL=1 TD=20n
let iclamp=-i(VDD)
meas tran ipk MAX iclamp
echo "RESULT CORNER T=TEMP V=VMAX on_time= $&ton Ipk_step= $&ipk"
.endc
.end
