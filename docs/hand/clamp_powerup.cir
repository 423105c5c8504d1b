* Hand analysis check: clamp supply current during a 1 ms power-up ramp, and static leakage.
* clamp.spice holds one clamp subckt named CLAMP (blockade.clamp.netlist.write_netlist); VMAX the rail.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include clamp.spice
X1 vdd 0 CLAMP
VDD vdd 0 PWL(0 0 1m VMAX 1.2m VMAX)
* static leakage: a second clamp on a DC source (op only)
X2 vs 0 CLAMP
VS vs 0 VMAX
.control
option temp=TEMP
tran 1u 1.2m
let iclamp=-i(VDD)
meas tran ipk MAX iclamp from=0 to=1m
meas tran ileak FIND iclamp AT=1.19m
echo "RESULT CORNER T=TEMP V=VMAX ipk_ramp= $&ipk ileak_end= $&ileak"
foreach t 27 85 125
  option temp=$t
  op
  let il=-i(VS)
  echo "RESULT CORNER T=$t V=VMAX leakage_op= $&il"
end
.endc
.end
