* ------------------------------------------------------------------ *
* row_driver.spice  word line gate and row supply header              *
* ------------------------------------------------------------------ *

.subckt row_driver VDDP VSS IDLE CLK ROW ROWPWR WL VDDR

* ---------------------------------------------------------- WL = ROW and CLK
xnandp1 WLB  ROW  VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnandp2 WLB  CLK  VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnandn1 WLB  CLK  NANDM VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xnandn2 NANDM ROW VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* 16 pass gates and 100 um of wire, about 40 fF
xwlp    WL   WLB  VDDP VDDP sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
xwln    WL   WLB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- ROWPWR inverter
* drives the header gate, about 450 fF, within about 0.4 ns
xpwrbp  PWRB ROWPWR VDDP VDDP sky130_fd_pr__pfet_01v8    w=6.0  l=0.15
+       ad=1.74   as=1.74   pd=12.58 ps=12.58 nf=1
xpwrbn  PWRB ROWPWR VSS VSS   sky130_fd_pr__nfet_01v8    w=3.0  l=0.15
+       ad=0.87   as=0.87   pd=6.58 ps=6.58 nf=1

* ---------------------------------------------------------- row supply
* The droop of VDDR moves the read of every cell on the row against its
* replica. Sixteen fingers of 14 um: 0.6 mV with 16 inputs at VREF at tt,
* but while the word line is open a row of cells at VSS charges its
* bitlines fast and droops 12 mV more than the reference row.
xhead0  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead1  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead2  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead3  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead4  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead5  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead6  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead7  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead8  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead9  VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead10 VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead11 VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead12 VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead13 VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead14 VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xhead15 VDDR PWRB VDDP VDDP sky130_fd_pr__pfet_01v8     w=14.0 l=0.15
+       ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1

* holds VDDR at VSS while the row rests, so its inverters draw nothing
xpull   VDDR PWRB VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- idle clamps
* While VDDP is off the drivers float, so IDLE holds both lines at VSS.
* 1 um on VDDR: while VDDP ramps the header's drain junction and overlap
* couple about half of the ramp into VDDR.
xwlclamp   WL   IDLE VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xvddrclamp VDDR IDLE VSS VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

.ends row_driver
