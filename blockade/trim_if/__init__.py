"""Cross-domain 5-bit trim interface: 1.8 V drivers, 3.3 V zero-static-current receivers, GC-PMOS /
GC-NMOS secondary clamps, source pumping, and the bidirectional diode string between the grounds."""
from blockade.trim_if.params import TrimIfParams

__all__ = ["TrimIfParams"]
