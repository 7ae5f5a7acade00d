* ------------------------------------------------------------------ *
* array.spice  16 x 16 cell array with its read periphery             *
* ------------------------------------------------------------------ *

* ---------------------------------------------------------- drivers
.subckt array_drivers VDD VSS EN EN_READ CLK READ
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWPWR0 ROWPWR1 ROWPWR2 ROWPWR3 ROWPWR4 ROWPWR5 ROWPWR6 ROWPWR7 ROWPWR8 ROWPWR9 ROWPWR10 ROWPWR11 ROWPWR12 ROWPWR13 ROWPWR14 ROWPWR15
+ ROWREF ROWPWRREF
+ VDDA VDDP IDLE PCH SAE SMP SMPB WLPULSE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VDDRF

xenable  VDD VSS EN VDDA array_enable
xpower   VDD VSS EN_READ VDDP IDLE read_power
xreadctl VDD VDDP VSS EN EN_READ IDLE CLK READ PCH SAE SMP SMPB WLPULSE read_ctrl

* ---------------------------------------------------------- row drivers
xrow0   VDDP VSS IDLE WLPULSE ROW0   ROWPWR0   WL0   VDDR0   row_driver
xrow1   VDDP VSS IDLE WLPULSE ROW1   ROWPWR1   WL1   VDDR1   row_driver
xrow2   VDDP VSS IDLE WLPULSE ROW2   ROWPWR2   WL2   VDDR2   row_driver
xrow3   VDDP VSS IDLE WLPULSE ROW3   ROWPWR3   WL3   VDDR3   row_driver
xrow4   VDDP VSS IDLE WLPULSE ROW4   ROWPWR4   WL4   VDDR4   row_driver
xrow5   VDDP VSS IDLE WLPULSE ROW5   ROWPWR5   WL5   VDDR5   row_driver
xrow6   VDDP VSS IDLE WLPULSE ROW6   ROWPWR6   WL6   VDDR6   row_driver
xrow7   VDDP VSS IDLE WLPULSE ROW7   ROWPWR7   WL7   VDDR7   row_driver
xrow8   VDDP VSS IDLE WLPULSE ROW8   ROWPWR8   WL8   VDDR8   row_driver
xrow9   VDDP VSS IDLE WLPULSE ROW9   ROWPWR9   WL9   VDDR9   row_driver
xrow10  VDDP VSS IDLE WLPULSE ROW10  ROWPWR10  WL10  VDDR10  row_driver
xrow11  VDDP VSS IDLE WLPULSE ROW11  ROWPWR11  WL11  VDDR11  row_driver
xrow12  VDDP VSS IDLE WLPULSE ROW12  ROWPWR12  WL12  VDDR12  row_driver
xrow13  VDDP VSS IDLE WLPULSE ROW13  ROWPWR13  WL13  VDDR13  row_driver
xrow14  VDDP VSS IDLE WLPULSE ROW14  ROWPWR14  WL14  VDDR14  row_driver
xrow15  VDDP VSS IDLE WLPULSE ROW15  ROWPWR15  WL15  VDDR15  row_driver
xrowref VDDP VSS IDLE WLPULSE ROWREF ROWPWRREF WLR VDDRF row_driver

* ---------------------------------------------------------- wire loads
* Word lines and row supplies cross 16 columns of about 6 um, 0.2 fF/um.
cwl0    WL0     VSS 20f
cwl1    WL1     VSS 20f
cwl2    WL2     VSS 20f
cwl3    WL3     VSS 20f
cwl4    WL4     VSS 20f
cwl5    WL5     VSS 20f
cwl6    WL6     VSS 20f
cwl7    WL7     VSS 20f
cwl8    WL8     VSS 20f
cwl9    WL9     VSS 20f
cwl10   WL10    VSS 20f
cwl11   WL11    VSS 20f
cwl12   WL12    VSS 20f
cwl13   WL13    VSS 20f
cwl14   WL14    VSS 20f
cwl15   WL15    VSS 20f
cwlr    WLR     VSS 20f
cvddr0   VDDR0    VSS 20f
cvddr1   VDDR1    VSS 20f
cvddr2   VDDR2    VSS 20f
cvddr3   VDDR3    VSS 20f
cvddr4   VDDR4    VSS 20f
cvddr5   VDDR5    VSS 20f
cvddr6   VDDR6    VSS 20f
cvddr7   VDDR7    VSS 20f
cvddr8   VDDR8    VSS 20f
cvddr9   VDDR9    VSS 20f
cvddr10  VDDR10   VSS 20f
cvddr11  VDDR11   VSS 20f
cvddr12  VDDR12   VSS 20f
cvddr13  VDDR13   VSS 20f
cvddr14  VDDR14   VSS 20f
cvddr15  VDDR15   VSS 20f
cvddrf  VDDRF   VSS 20f
* column controls run 100 um along the array, the row controls 130 um
cvdda   VDDA    VSS 60f
cpch    PCH     VSS 20f
csae    SAE     VSS 20f
csmp    SMP     VSS 20f
csmpb   SMPB    VSS 20f
cidle   IDLE    VSS 40f
cwlp    WLPULSE VSS 26f

.ends array_drivers

* ---------------------------------------------------------- array
.subckt array VDD VSS EN EN_READ VREF CLK READ
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWPWR0 ROWPWR1 ROWPWR2 ROWPWR3 ROWPWR4 ROWPWR5 ROWPWR6 ROWPWR7 ROWPWR8 ROWPWR9 ROWPWR10 ROWPWR11 ROWPWR12 ROWPWR13 ROWPWR14 ROWPWR15
+ ROWREF ROWPWRREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

xdrivers VDD VSS EN EN_READ CLK READ
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWPWR0 ROWPWR1 ROWPWR2 ROWPWR3 ROWPWR4 ROWPWR5 ROWPWR6 ROWPWR7 ROWPWR8 ROWPWR9 ROWPWR10 ROWPWR11 ROWPWR12 ROWPWR13 ROWPWR14 ROWPWR15
+ ROWREF ROWPWRREF
+ VDDA VDDP IDLE PCH SAE SMP SMPB WLPULSE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VDDRF
+ array_drivers

xcol0 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q0 column
xcol1 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q1 column
xcol2 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q2 column
xcol3 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q3 column
xcol4 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q4 column
xcol5 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q5 column
xcol6 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q6 column
xcol7 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q7 column
xcol8 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q8 column
xcol9 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q9 column
xcol10 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q10 column
xcol11 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q11 column
xcol12 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q12 column
xcol13 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q13 column
xcol14 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q14 column
xcol15 VDD VDDA VDDP IDLE
+ VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
+ VDDRF VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR PCH SAE SMP SMPB VREF Q15 column

.ends array
