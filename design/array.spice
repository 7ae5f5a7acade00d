* ------------------------------------------------------------------ *
* array.spice  16 x 16 cell array with its drivers                   *
* ------------------------------------------------------------------ *

* ---------------------------------------------------------- drivers
.subckt array_drivers VDD VSS EN CLK READ
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWPWR0 ROWPWR1 ROWPWR2 ROWPWR3 ROWPWR4 ROWPWR5 ROWPWR6 ROWPWR7 ROWPWR8 ROWPWR9 ROWPWR10 ROWPWR11 ROWPWR12 ROWPWR13 ROWPWR14 ROWPWR15
+ VDDA PCHB SAE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15

xenable  VDD VSS EN VDDA array_enable
xreadctl VDD VSS CLK READ PCHB SAE read_ctrl

xrow0   VDD VSS CLK ROW0   ROWPWR0   WL0   VDDR0   row_driver
xrow1   VDD VSS CLK ROW1   ROWPWR1   WL1   VDDR1   row_driver
xrow2   VDD VSS CLK ROW2   ROWPWR2   WL2   VDDR2   row_driver
xrow3   VDD VSS CLK ROW3   ROWPWR3   WL3   VDDR3   row_driver
xrow4   VDD VSS CLK ROW4   ROWPWR4   WL4   VDDR4   row_driver
xrow5   VDD VSS CLK ROW5   ROWPWR5   WL5   VDDR5   row_driver
xrow6   VDD VSS CLK ROW6   ROWPWR6   WL6   VDDR6   row_driver
xrow7   VDD VSS CLK ROW7   ROWPWR7   WL7   VDDR7   row_driver
xrow8   VDD VSS CLK ROW8   ROWPWR8   WL8   VDDR8   row_driver
xrow9   VDD VSS CLK ROW9   ROWPWR9   WL9   VDDR9   row_driver
xrow10  VDD VSS CLK ROW10  ROWPWR10  WL10  VDDR10  row_driver
xrow11  VDD VSS CLK ROW11  ROWPWR11  WL11  VDDR11  row_driver
xrow12  VDD VSS CLK ROW12  ROWPWR12  WL12  VDDR12  row_driver
xrow13  VDD VSS CLK ROW13  ROWPWR13  WL13  VDDR13  row_driver
xrow14  VDD VSS CLK ROW14  ROWPWR14  WL14  VDDR14  row_driver
xrow15  VDD VSS CLK ROW15  ROWPWR15  WL15  VDDR15  row_driver

* wire estimates: 16 columns at 6 um pitch, about 0.2 fF/um
cwl0     WL0     VSS 20f
cwl1     WL1     VSS 20f
cwl2     WL2     VSS 20f
cwl3     WL3     VSS 20f
cwl4     WL4     VSS 20f
cwl5     WL5     VSS 20f
cwl6     WL6     VSS 20f
cwl7     WL7     VSS 20f
cwl8     WL8     VSS 20f
cwl9     WL9     VSS 20f
cwl10    WL10    VSS 20f
cwl11    WL11    VSS 20f
cwl12    WL12    VSS 20f
cwl13    WL13    VSS 20f
cwl14    WL14    VSS 20f
cwl15    WL15    VSS 20f
cvddr0   VDDR0   VSS 20f
cvddr1   VDDR1   VSS 20f
cvddr2   VDDR2   VSS 20f
cvddr3   VDDR3   VSS 20f
cvddr4   VDDR4   VSS 20f
cvddr5   VDDR5   VSS 20f
cvddr6   VDDR6   VSS 20f
cvddr7   VDDR7   VSS 20f
cvddr8   VDDR8   VSS 20f
cvddr9   VDDR9   VSS 20f
cvddr10  VDDR10  VSS 20f
cvddr11  VDDR11  VSS 20f
cvddr12  VDDR12  VSS 20f
cvddr13  VDDR13  VSS 20f
cvddr14  VDDR14  VSS 20f
cvddr15  VDDR15  VSS 20f
cvdda    VDDA    VSS 60f
cpchb    PCHB    VSS 20f
csae     SAE     VSS 20f

.ends array_drivers

* ---------------------------------------------------------- array
.subckt array VDD VSS EN VREF CLK READ
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWPWR0 ROWPWR1 ROWPWR2 ROWPWR3 ROWPWR4 ROWPWR5 ROWPWR6 ROWPWR7 ROWPWR8 ROWPWR9 ROWPWR10 ROWPWR11 ROWPWR12 ROWPWR13 ROWPWR14 ROWPWR15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

xdrivers VDD VSS EN CLK READ
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWPWR0 ROWPWR1 ROWPWR2 ROWPWR3 ROWPWR4 ROWPWR5 ROWPWR6 ROWPWR7 ROWPWR8 ROWPWR9 ROWPWR10 ROWPWR11 ROWPWR12 ROWPWR13 ROWPWR14 ROWPWR15
+ VDDA PCHB SAE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ array_drivers

xcol0 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q0 column
xcol1 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q1 column
xcol2 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q2 column
xcol3 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q3 column
xcol4 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q4 column
xcol5 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q5 column
xcol6 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q6 column
xcol7 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q7 column
xcol8 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q8 column
xcol9 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q9 column
xcol10 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q10 column
xcol11 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q11 column
xcol12 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q12 column
xcol13 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q13 column
xcol14 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q14 column
xcol15 VDD VDDA
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB SAE VREF Q15 column

.ends array
