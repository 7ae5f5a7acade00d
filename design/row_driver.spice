* ------------------------------------------------------------------ *
* row_driver.spice  word line gate and row supply header              *
* ------------------------------------------------------------------ *

.subckt row_driver VDD VSS CLK ROW ROWPWR WL VDDR

* ---------------------------------------------------------- WL = ROW and CLK
xnandp1 WLB  ROW  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnandp2 WLB  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnandn1 WLB  CLK  NANDM VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnandn2 NANDM ROW VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* 16 pass gates and 130 um of wire, about 40 fF: rises in 0.3 ns at ss
xwlp    WL   WLB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
xwln    WL   WLB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- ROWPWR inverter
* fan-out of 6 into the 8 um header gate
xpwrbp  PWRB ROWPWR VDD VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xpwrbn  PWRB ROWPWR VSS VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------- row supply
* The row's VDDR droop moves every cell's read threshold by about half
* the droop, so the header is sized for droop, not for a tight current limit.
* 8 um: 16 cells held 150 mV above mid-supply droop VDDR by 42 mV at tt and
* 61 mV at ff, and the header bounds the charging peak at 1.1 mA at tt
xhead   VDDR PWRB VDD  VDD  sky130_fd_pr__pfet_01v8     w=8.0  l=0.15
+       ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1

* holds VDDR at VSS while the row rests, so its inverters draw nothing
xpull   VDDR PWRB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends row_driver
