* ------------------------------------------------------------------ *
* array_enable.spice  leaker supply switch with pull-down             *
* ------------------------------------------------------------------ *

.subckt array_enable VDD VSS EN VDDA

* ---------------------------------------------------------- EN inverter
* High-threshold pfet: it is off through the whole settle window, where a
* plain one leaks 0.27 nA at tt, 27 C
xenbp   ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xenbn   ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- header
* The array draws fA to pA, so the header only has to ramp the VDDA wire.
* Two high-threshold pfets in series: with its drain at VSS a single one
* leaks 0.4 pA of GIDL at ss, 0 C, and the stack splits that voltage.
* The pull-down takes whatever leaks, so VDDA stays at VSS.
xhead1  HEADM ENB  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xhead2  VDDA  ENB  HEADM VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- pull-down
* Holds the leaker drains at VSS while disabled. X then falls only
* through its leakers, so it starts near VSS with VDD long up, but sits
* well above VSS at a START soon after power-up.
xpull   VDDA ENB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends array_enable
