* ------------------------------------------------------------------ *
* read_power.spice  read periphery supply header and idle signal      *
* ------------------------------------------------------------------ *

.subckt read_power VDD VSS EN_READ VDDP IDLE

* ---------------------------------------------------------- header gate
* The long nfet turns the header on over about 10 ns, which bounds the
* inrush into VDDP.
xenbp   ENB  EN_READ VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1
xenbn   ENB  EN_READ VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- header
* High-threshold pfet, 16 fingers of 12 um: 6 fA/um off at tt, 27 C, and
* about 25 ohm on at ss, 0 C, 1.62 V, so 0.5 mA of read current drops VDDP
* by about 12 mV.
xhead0  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead1  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead2  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead3  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead4  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead5  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead6  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead7  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead8  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead9  VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead10 VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead11 VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead12 VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead13 VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead14 VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xhead15 VDDP ENB  VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15
+       ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

* ---------------------------------------------------------- VDDP clamp
* holds the unpowered domain at VSS, so that none of its nodes floats
xvddpclamp VDDP ENB VSS VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- reservoir
* MIM from VDDP to VSS, about 1.8 pF: carries the ns current peaks of the
* row headers and the sense enable, which the header's resistance would
* otherwise turn into VDDP dips of 100 mV or more.
xres0   VDDP VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------- IDLE = not EN_READ
* IDLE falls only once VDDP has passed about 1.4 V, and then over about
* 8 ns. While VDDP ramps, the drains of the row headers couple about half
* of the ramp into the row supplies, and the clamps must hold them at full
* strength then, or every X in the array is kicked. The delay chains of
* read_ctrl settle in the 8 ns. Long nfets raise the threshold on VDDP.
xidlep1 IDLE EN_READ VDD VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xidlep2 IDLE VDDP VDD  VDD    sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xidlen1 IDLE VDDP IDLEM VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xidlen2 IDLEM EN_READ VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends read_power
