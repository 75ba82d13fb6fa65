* ============================================================================
* cb_decoder.spice  4 to 16 row decoder with dummy wordline
* ============================================================================

.subckt cb_decoder A0 A1 A2 A3 WLE SLP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DWL VDDP VDD VSS

* Predecoders
XPA  A0  A1  P0  P1  P2  P3  VDDP  VSS  cb_predec
XPB  A2  A3  Q0  Q1  Q2  Q3  VDDP  VSS  cb_predec

* WLE delay
* A third predecoder with both inputs on WLE gives WLED on its slowest path,
* so the final NANDs see WLE only after the address has settled.
XDLY  WLE  WLE  DLY0  DLY1  DLY2  WLED  VDDP  VSS  cb_predec

* Wordline drivers
XWL0   P0  Q0  WLED  SLP  WL0   VDDP  VDD  VSS  cb_wldrv
XWL1   P1  Q0  WLED  SLP  WL1   VDDP  VDD  VSS  cb_wldrv
XWL2   P2  Q0  WLED  SLP  WL2   VDDP  VDD  VSS  cb_wldrv
XWL3   P3  Q0  WLED  SLP  WL3   VDDP  VDD  VSS  cb_wldrv
XWL4   P0  Q1  WLED  SLP  WL4   VDDP  VDD  VSS  cb_wldrv
XWL5   P1  Q1  WLED  SLP  WL5   VDDP  VDD  VSS  cb_wldrv
XWL6   P2  Q1  WLED  SLP  WL6   VDDP  VDD  VSS  cb_wldrv
XWL7   P3  Q1  WLED  SLP  WL7   VDDP  VDD  VSS  cb_wldrv
XWL8   P0  Q2  WLED  SLP  WL8   VDDP  VDD  VSS  cb_wldrv
XWL9   P1  Q2  WLED  SLP  WL9   VDDP  VDD  VSS  cb_wldrv
XWL10  P2  Q2  WLED  SLP  WL10  VDDP  VDD  VSS  cb_wldrv
XWL11  P3  Q2  WLED  SLP  WL11  VDDP  VDD  VSS  cb_wldrv
XWL12  P0  Q3  WLED  SLP  WL12  VDDP  VDD  VSS  cb_wldrv
XWL13  P1  Q3  WLED  SLP  WL13  VDDP  VDD  VSS  cb_wldrv
XWL14  P2  Q3  WLED  SLP  WL14  VDDP  VDD  VSS  cb_wldrv
XWL15  P3  Q3  WLED  SLP  WL15  VDDP  VDD  VSS  cb_wldrv

* Dummy wordline
* DWL carries the gates of sixteen cells' access devices, as a wordline does.
* Their channels sit on VSS, so each gate inverts as the one on a 0 node does;
* a dummy cell with lines would draw read current on every access.
XDWL   VDDP  VDDP  WLED  SLP  DWL  VDDP  VDD  VSS  cb_wldrv
XDAX0L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX0R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX1L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX1R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX2L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX2R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX3L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX3R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX4L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX4R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX5L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX5R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX6L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX6R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX7L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX7R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX8L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX8R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX9L  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX9R  VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX10L VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX10R VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX11L VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX11R VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX12L VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX12R VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX13L VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX13R VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX14L VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX14R VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX15L VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1
XDAX15R VSS  DWL  VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u  ng=1  m=1

* Wordline wire, 0.5 fF a pitch
XCW0   WL0   VSS  cparasitic  c=8f
XCW1   WL1   VSS  cparasitic  c=8f
XCW2   WL2   VSS  cparasitic  c=8f
XCW3   WL3   VSS  cparasitic  c=8f
XCW4   WL4   VSS  cparasitic  c=8f
XCW5   WL5   VSS  cparasitic  c=8f
XCW6   WL6   VSS  cparasitic  c=8f
XCW7   WL7   VSS  cparasitic  c=8f
XCW8   WL8   VSS  cparasitic  c=8f
XCW9   WL9   VSS  cparasitic  c=8f
XCW10  WL10  VSS  cparasitic  c=8f
XCW11  WL11  VSS  cparasitic  c=8f
XCW12  WL12  VSS  cparasitic  c=8f
XCW13  WL13  VSS  cparasitic  c=8f
XCW14  WL14  VSS  cparasitic  c=8f
XCW15  WL15  VSS  cparasitic  c=8f
XCDW   DWL   VSS  cparasitic  c=8f

.ends cb_decoder
