* ------------------------------------------------------------------ *
* column.spice  sixteen cells and a replica on a bitline pair         *
* ------------------------------------------------------------------ *

.subckt column VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q

* ---------------------------------------------------------- cells on BL
xcell0   VDD VDDA VDDR0  VSS WL0  BL puc_cell
xcell1   VDD VDDA VDDR1  VSS WL1  BL puc_cell
xcell2   VDD VDDA VDDR2  VSS WL2  BL puc_cell
xcell3   VDD VDDA VDDR3  VSS WL3  BL puc_cell
xcell4   VDD VDDA VDDR4  VSS WL4  BL puc_cell
xcell5   VDD VDDA VDDR5  VSS WL5  BL puc_cell
xcell6   VDD VDDA VDDR6  VSS WL6  BL puc_cell
xcell7   VDD VDDA VDDR7  VSS WL7  BL puc_cell
xcell8   VDD VDDA VDDR8  VSS WL8  BL puc_cell
xcell9   VDD VDDA VDDR9  VSS WL9  BL puc_cell
xcell10  VDD VDDA VDDR10 VSS WL10 BL puc_cell
xcell11  VDD VDDA VDDR11 VSS WL11 BL puc_cell
xcell12  VDD VDDA VDDR12 VSS WL12 BL puc_cell
xcell13  VDD VDDA VDDR13 VSS WL13 BL puc_cell
xcell14  VDD VDDA VDDR14 VSS WL14 BL puc_cell
xcell15  VDD VDDA VDDR15 VSS WL15 BL puc_cell

* ---------------------------------------------------------- replica on BLR
xref     VDD VDDA VDDRF  VSS WLR  SMP SMPB VREF BLR ref_cell

* The 15 pass gates that BL carries besides the selected one, each with its
* gate and its cell side at VSS as in an unselected row
xdummy0   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy1   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy2   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy3   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy4   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy5   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy6   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy7   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy8   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy9   BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy10  BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy11  BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy12  BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy13  BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdummy14  BLR  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- bitline returns
xpreb    VSS BL  PCH precharge
xprer    VSS BLR PCH precharge

* ---------------------------------------------------------- sense amplifier
xsense   VDDP VSS IDLE SAE BL BLR Q sense_amp

* ---------------------------------------------------------- wire loads
* BL and BLR run side by side over 16 cell pitches of about 6 um, at
* 0.2 fF/um to VSS and 0.05 fF/um to each other: 19 fF each and 5 fF
* between them. Drains, amplifier gates and precharge add about 12 fF.
cbl      BL   VSS  19f
cblr     BLR  VSS  19f
cpair    BL   BLR  5f

.ends column
