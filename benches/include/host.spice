* ============================================================================
* host.spice  host bias reference, off in sleep
* ============================================================================

* The host's ideal 5 uA reference is gated by SLEEP as well, so a bench that
* shares VDD with the macro sees no reference current in sleep.
.subckt host_ibias IBIAS SLEEP VDD VSS
Bref   ref    VSS    i = 5u * max(0, min(1, (v(VDD) - v(SLEEP)) / max(v(VDD), 0.1)))
XMR    ref    ref    VDD    VDD    sg13_lv_pmos  w=2.00u  l=1.00u  ng=1  m=1
XMO    mirror ref    VDD    VDD    sg13_lv_pmos  w=2.00u  l=1.00u  ng=1  m=1
XMSW   IBIAS  SLEEP  mirror VDD    sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1
.ends host_ibias
