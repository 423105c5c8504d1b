* Hand analysis check: clamp under a TLP pulse (50 ohm, 10 ns rise, 100 ns) and an HBM discharge
* (100 pF, 1.5 kohm, source edge 10 ns), positive into VDD, VSS grounded. VTLP sets the TLP level,
* VHBM the HBM level. clamp.spice holds subckt CLAMP.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include clamp.spice
.option temp=TEMP
* TLP: pulse source behind 50 ohm
VT st 0 PWL(0 0 10n VTLP 110n VTLP 120n 0)
RT st vt 50
XT vt 0 CLAMP
* HBM: a step into 100 pF in series with 1.5 kohm equals a precharged 100 pF discharging
VH sh 0 PWL(0 0 10n VHBM)
CH sh ch 100p
RH ch vh 1.5k
XH vh 0 CLAMP
.control
tran 0.2n 2u
let it=v(vt)*0+ (v(st)-v(vt))/50
let ih=(v(ch)-v(vh))/1500
meas tran vt_pk MAX v(vt) from=10n to=120n
meas tran it_pk MAX it
meas tran vh_pk MAX v(vh) from=10n to=2u
meas tran vh_pk_all MAX v(vh)
meas tran t_vh_pk WHEN v(vh)=vh_pk_all*0.999 CROSS=1
meas tran vt_pk_all MAX v(vt)
meas tran vh_2us FIND v(vh) AT=1.99u
meas tran ih_pk MAX ih
let half=v(xh.gate)-0.5*v(vh)
meas tran ton WHEN half=0 FALL=1 TD=20n
meas tran g_pk MAX v(xh.gate)
echo "RESULT CORNER T=TEMP TLP Vpk(10-120ns)= $&vt_pk Vpk= $&vt_pk_all Ipk= $&it_pk | HBM Vpk(>10ns)= $&vh_pk Vpk= $&vh_pk_all at $&t_vh_pk Ipk= $&ih_pk on_time= $&ton gate_pk= $&g_pk V(2us)= $&vh_2us"
.endc
.end
