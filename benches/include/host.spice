* ============================================================================
* host.spice  host bias reference, off in sleep
* ============================================================================

* The host's ideal 5 uA reference is steered by SLEEP rather than switched off.
* In sleep it is drawn from the host supply, so the source always has a path,
* and the diode and the pin carry none of it. A bench that puts the host on
* the macro's VDD therefore sees 5 uA more on VDD in sleep.
.subckt host_ibias IBIAS SLEEP VDD VSS

* Steered reference
Iref   steer  VSS    5u
* Smallest inverter, it drives one gate
XINV   awake  SLEEP  VDD    VSS    sg13g2_inv_1
* Wide and short, so either switch passes 5 uA with its source well above VSS
XMON   ref    awake  steer  VSS    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1  m=1
XMOFF  VDD    SLEEP  steer  VSS    sg13_lv_nmos  w=1.00u  l=0.13u  ng=1  m=1

* Mirror and switch into the pin
* Long, so the pin's voltage moves the copied current little
XMR    ref    ref    VDD    VDD    sg13_lv_pmos  w=2.00u  l=1.00u  ng=1  m=1
XMO    mirror ref    VDD    VDD    sg13_lv_pmos  w=2.00u  l=1.00u  ng=1  m=1
* Short, for a small drop at 5 uA
XMSW   IBIAS  SLEEP  mirror VDD    sg13_lv_pmos  w=1.00u  l=0.13u  ng=1  m=1

.ends host_ibias
