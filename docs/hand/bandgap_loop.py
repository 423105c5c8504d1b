"""Loop gain of the bandgap's amplifier loop (docs/hand-analysis.md section 4), from the generated
netlist: the loop is broken at the gate of MX (a gate: no loading), DC closed through 1 GH, AC driven
through 1 GF. T = -v(NG)/v(MX gate); prints DC gain, gain at 1 kHz, unity-gain frequency and the phase
margin per corner (27 C, 3.3 V, code 16).

    .venv/bin/python docs/hand/bandgap_loop.py [corner ...]
"""
import re
import subprocess
import sys

from blockade import pdk
from blockade.bandgap.netlist import write_netlist
from blockade.bandgap.params import BandgapParams
from blockade.runners import build_dir
from blockade.runners.ngspice import lib_include, prepare_run_dir


def main(corners: list[str]) -> None:
    net = write_netlist(BandgapParams())
    net = re.sub(r"^XMX PG NG VSS", "XMX PG NGX VSS", net, flags=re.M)
    net = net.replace(".ends bandgap", "LBRK NG NGX 1e9\nCBRK NGX INJ 1e9\n.ends bandgap")
    net = re.sub(r"^(\.subckt bandgap .*)$", r"\1 INJ NG NGX", net, flags=re.M)
    run = prepare_run_dir(build_dir() / "hand" / "bandgap_loop")
    (run / "bg.spice").write_text(net)
    for c in corners:
        deck = f"""* bandgap loop gain {c}
{lib_include(pdk.CORNERS[c])}
.include bg.spice
VDD vdd 0 3.3
VI inj 0 DC 0 AC 1
X1 vdd 0 vref 0 0 0 0 vdd inj ng ngx bandgap
.nodeset v(x1.pg)=1.7 v(x1.tail)=2.1 v(ng)=0.95 v(x1.na)=0.95 v(x1.va)=0.68 v(x1.vb)=0.68 v(x1.qb)=0.6 v(x1.vtop)=1.29
.control
op
ac dec 20 1 1e8
let T = -v(ng)/v(ngx)
let Tdb = db(T)
let ph = 180/pi*cph(T)
meas ac t0 find Tdb at=1
meas ac t1k find Tdb at=1e3
meas ac ugf when Tdb=0
meas ac phase find ph when Tdb=0
.endc
.end
"""
        (run / f"{c}.cir").write_text(deck)
        out = subprocess.run(["ngspice", "-b", f"{c}.cir"], cwd=run, capture_output=True, text=True).stdout
        m = dict(re.findall(r"^\s*(t0|t1k|ugf|phase)\s*=\s*(\S+)", out, re.M))
        print(f"{c}: DC {float(m['t0']):.1f} dB, 1 kHz {float(m['t1k']):.1f} dB, unity gain "
              f"{float(m['ugf']) / 1e3:.0f} kHz, phase margin {180 + float(m['phase']):.0f} deg")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss", "ff", "fast_n_slow_p", "slow_n_fast_p"])
