* ------------------------------------------------------------------ *
* column.spice  sixteen cells on one bitline with sense path          *
* ------------------------------------------------------------------ *

.subckt column VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q

* ---------------------------------------------------------- cells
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

* ---------------------------------------------------------- sense path
xpre     VDD BL PCHB precharge
xsense   VDD VSS SAE BL VREF Q sense_amp

* ---------------------------------------------------------- wire loads
* Bitline metal over 16 cell pitches of about 6 um, 0.2 fF/um: 20 fF.
* With 16 pass-gate drains, the precharge drain and the amplifier gate
* the bitline holds about 30 fF.
cbl      BL   VSS  20f

.ends column
