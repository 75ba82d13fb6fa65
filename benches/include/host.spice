* ============================================================================
* host.spice  host bias reference, off in sleep
* ============================================================================

* The host's ideal 5 uA reference is gated by SLEEP as well, so a bench that
* shares VDD with the macro sees no reference current in sleep. The gate is a
* smooth step centred at VDD/2, flat within 1e-8 of its value at either rail:
* a clipped ramp had its corner at SLEEP = 0, where SLEEP rests while awake,
* and a microvolt of bounce there flipped the slope between Newton steps.
.subckt host_ibias IBIAS SLEEP VDD VSS
Bref   ref    VSS    i = 5u * 0.5 * (1 - tanh(20 * (v(SLEEP) / max(v(VDD), 0.1) - 0.5)))
XMR    ref    ref    VDD    VDD    sg13_lv_pmos  w=2.00u  l=1.00u  ng=1  m=1
XMO    mirror ref    VDD    VDD    sg13_lv_pmos  w=2.00u  l=1.00u  ng=1  m=1
XMSW   IBIAS  SLEEP  mirror VDD    sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1
.ends host_ibias
