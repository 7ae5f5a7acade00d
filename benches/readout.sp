* readout: one column read at 50 MHz, a pattern and its complement

* ------------------------------------------------------------------ *
* readout.sp  column read at 50 MHz with its row loads                *
* ------------------------------------------------------------------ *

* Written by benches/make_readout.py, which holds the pattern and timing.

.option gmin=1e-19 abstol=1e-19
* KLU: the default sparse solver spent most of the run factoring
.option klu
.param supply={vdd}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/puc_cell.spice
.include $ROOT/design/ref_cell.spice
.include $ROOT/design/precharge.spice
.include $ROOT/design/sense_amp.spice
.include $ROOT/design/column.spice
.include $ROOT/design/read_power.spice
.include $ROOT/design/row_driver.spice
.include $ROOT/design/read_ctrl.spice

* ---------------------------------------------------------- supplies
* Norton supplies: a voltage source's branch current near zero cannot
* converge to the cells' 1e-19 A tolerance.
idd        0 vdd {supply/0.1}
rdd        vdd 0 0.1
idigital   0 vddd {supply/0.1}
rdigital   vddd 0 0.1

* VREF from a mid-supply source through 1 kohm, with 1 pF to VSS
iref       0 vref {supply/2/1k}
rref       vref 0 1k
cref       vref 0 1p

* bias of the load cells' X, the worst case for the row supplies
ibias      0 xbias {supply/2/10}
rbias      xbias 0 10

* ---------------------------------------------------------- sequencer side
* The sequencer's outputs as sources of 100 ohm with 100 ps edges,
* 0.3 ns after their clock edge, each through a kit buffer. ROW,
* ROWREF and READ change on falling edges, ROWPWR and ROWPWRREF on
* rising edges.
iclk       0 clk_s pulse(0 {supply/100} 20n 0.1n 0.1n 9.9n 20n)
rclk       clk_s 0 100
xbufclk    clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
ienread    0 enread_s pwl(0 0 20.3n 0 20.4n {supply/100})
renread    enread_s 0 100
xbufen     enread_s 0 0 vddd vddd en_read sky130_fd_sc_hd__buf_2
iread       0 read_s pwl(0 0 110.30n 0 110.40n {supply/100} 130.30n {supply/100} 130.40n 0 
+ 150.30n 0 150.40n {supply/100} 170.30n {supply/100} 170.40n 0 
+ 190.30n 0 190.40n {supply/100} 210.30n {supply/100} 210.40n 0 
+ 230.30n 0 230.40n {supply/100} 250.30n {supply/100} 250.40n 0 
+ 270.30n 0 270.40n {supply/100} 290.30n {supply/100} 290.40n 0 
+ 310.30n 0 310.40n {supply/100} 330.30n {supply/100} 330.40n 0 
+ 350.30n 0 350.40n {supply/100} 370.30n {supply/100} 370.40n 0 
+ 390.30n 0 390.40n {supply/100} 410.30n {supply/100} 410.40n 0 
+ 430.30n 0 430.40n {supply/100} 450.30n {supply/100} 450.40n 0 
+ 470.30n 0 470.40n {supply/100} 490.30n {supply/100} 490.40n 0 
+ 510.30n 0 510.40n {supply/100} 530.30n {supply/100} 530.40n 0 
+ 550.30n 0 550.40n {supply/100} 570.30n {supply/100} 570.40n 0 
+ 590.30n 0 590.40n {supply/100} 610.30n {supply/100} 610.40n 0 
+ 630.30n 0 630.40n {supply/100} 650.30n {supply/100} 650.40n 0 
+ 670.30n 0 670.40n {supply/100} 690.30n {supply/100} 690.40n 0 
+ 710.30n 0 710.40n {supply/100} 730.30n {supply/100} 730.40n 0 
+ 750.30n 0 750.40n {supply/100} 770.30n {supply/100} 770.40n 0 
+ 790.30n 0 790.40n {supply/100} 810.30n {supply/100} 810.40n 0 
+ 830.30n 0 830.40n {supply/100} 850.30n {supply/100} 850.40n 0 
+ 870.30n 0 870.40n {supply/100} 890.30n {supply/100} 890.40n 0 
+ 910.30n 0 910.40n {supply/100} 930.30n {supply/100} 930.40n 0 
+ 950.30n 0 950.40n {supply/100} 970.30n {supply/100} 970.40n 0 
+ 990.30n 0 990.40n {supply/100} 1010.30n {supply/100} 1010.40n 0 
+ 1030.30n 0 1030.40n {supply/100} 1050.30n {supply/100} 1050.40n 0 
+ 1070.30n 0 1070.40n {supply/100} 1090.30n {supply/100} 1090.40n 0 
+ 1110.30n 0 1110.40n {supply/100} 1130.30n {supply/100} 1130.40n 0 
+ 1150.30n 0 1150.40n {supply/100} 1170.30n {supply/100} 1170.40n 0 
+ 1190.30n 0 1190.40n {supply/100} 1210.30n {supply/100} 1210.40n 0 
+ 1230.30n 0 1230.40n {supply/100} 1250.30n {supply/100} 1250.40n 0 
+ 1270.30n 0 1270.40n {supply/100} 1290.30n {supply/100} 1290.40n 0 
+ 1310.30n 0 1310.40n {supply/100} 1330.30n {supply/100} 1330.40n 0 
+ 1350.30n 0 1350.40n {supply/100} 1370.30n {supply/100} 1370.40n 0)
rread       read_s 0 100
xbufread    read_s 0 0 vddd vddd read sky130_fd_sc_hd__buf_2
irowref     0 rowref_s pwl(0 0 110.30n 0 110.40n {supply/100} 130.30n {supply/100} 130.40n 0 
+ 150.30n 0 150.40n {supply/100} 170.30n {supply/100} 170.40n 0 
+ 190.30n 0 190.40n {supply/100} 210.30n {supply/100} 210.40n 0 
+ 230.30n 0 230.40n {supply/100} 250.30n {supply/100} 250.40n 0 
+ 270.30n 0 270.40n {supply/100} 290.30n {supply/100} 290.40n 0 
+ 310.30n 0 310.40n {supply/100} 330.30n {supply/100} 330.40n 0 
+ 350.30n 0 350.40n {supply/100} 370.30n {supply/100} 370.40n 0 
+ 390.30n 0 390.40n {supply/100} 410.30n {supply/100} 410.40n 0 
+ 430.30n 0 430.40n {supply/100} 450.30n {supply/100} 450.40n 0 
+ 470.30n 0 470.40n {supply/100} 490.30n {supply/100} 490.40n 0 
+ 510.30n 0 510.40n {supply/100} 530.30n {supply/100} 530.40n 0 
+ 550.30n 0 550.40n {supply/100} 570.30n {supply/100} 570.40n 0 
+ 590.30n 0 590.40n {supply/100} 610.30n {supply/100} 610.40n 0 
+ 630.30n 0 630.40n {supply/100} 650.30n {supply/100} 650.40n 0 
+ 670.30n 0 670.40n {supply/100} 690.30n {supply/100} 690.40n 0 
+ 710.30n 0 710.40n {supply/100} 730.30n {supply/100} 730.40n 0 
+ 750.30n 0 750.40n {supply/100} 770.30n {supply/100} 770.40n 0 
+ 790.30n 0 790.40n {supply/100} 810.30n {supply/100} 810.40n 0 
+ 830.30n 0 830.40n {supply/100} 850.30n {supply/100} 850.40n 0 
+ 870.30n 0 870.40n {supply/100} 890.30n {supply/100} 890.40n 0 
+ 910.30n 0 910.40n {supply/100} 930.30n {supply/100} 930.40n 0 
+ 950.30n 0 950.40n {supply/100} 970.30n {supply/100} 970.40n 0 
+ 990.30n 0 990.40n {supply/100} 1010.30n {supply/100} 1010.40n 0 
+ 1030.30n 0 1030.40n {supply/100} 1050.30n {supply/100} 1050.40n 0 
+ 1070.30n 0 1070.40n {supply/100} 1090.30n {supply/100} 1090.40n 0 
+ 1110.30n 0 1110.40n {supply/100} 1130.30n {supply/100} 1130.40n 0 
+ 1150.30n 0 1150.40n {supply/100} 1170.30n {supply/100} 1170.40n 0 
+ 1190.30n 0 1190.40n {supply/100} 1210.30n {supply/100} 1210.40n 0 
+ 1230.30n 0 1230.40n {supply/100} 1250.30n {supply/100} 1250.40n 0 
+ 1270.30n 0 1270.40n {supply/100} 1290.30n {supply/100} 1290.40n 0 
+ 1310.30n 0 1310.40n {supply/100} 1330.30n {supply/100} 1330.40n 0 
+ 1350.30n 0 1350.40n {supply/100} 1370.30n {supply/100} 1370.40n 0)
rrowref     rowref_s 0 100
xbufrowref  rowref_s 0 0 vddd vddd rowref sky130_fd_sc_hd__buf_2
irowpwrref  0 rowpwrref_s pwl(0 0 120.30n 0 120.40n {supply/100} 140.30n {supply/100} 140.40n 0 
+ 160.30n 0 160.40n {supply/100} 180.30n {supply/100} 180.40n 0 
+ 200.30n 0 200.40n {supply/100} 220.30n {supply/100} 220.40n 0 
+ 240.30n 0 240.40n {supply/100} 260.30n {supply/100} 260.40n 0 
+ 280.30n 0 280.40n {supply/100} 300.30n {supply/100} 300.40n 0 
+ 320.30n 0 320.40n {supply/100} 340.30n {supply/100} 340.40n 0 
+ 360.30n 0 360.40n {supply/100} 380.30n {supply/100} 380.40n 0 
+ 400.30n 0 400.40n {supply/100} 420.30n {supply/100} 420.40n 0 
+ 440.30n 0 440.40n {supply/100} 460.30n {supply/100} 460.40n 0 
+ 480.30n 0 480.40n {supply/100} 500.30n {supply/100} 500.40n 0 
+ 520.30n 0 520.40n {supply/100} 540.30n {supply/100} 540.40n 0 
+ 560.30n 0 560.40n {supply/100} 580.30n {supply/100} 580.40n 0 
+ 600.30n 0 600.40n {supply/100} 620.30n {supply/100} 620.40n 0 
+ 640.30n 0 640.40n {supply/100} 660.30n {supply/100} 660.40n 0 
+ 680.30n 0 680.40n {supply/100} 700.30n {supply/100} 700.40n 0 
+ 720.30n 0 720.40n {supply/100} 740.30n {supply/100} 740.40n 0 
+ 760.30n 0 760.40n {supply/100} 780.30n {supply/100} 780.40n 0 
+ 800.30n 0 800.40n {supply/100} 820.30n {supply/100} 820.40n 0 
+ 840.30n 0 840.40n {supply/100} 860.30n {supply/100} 860.40n 0 
+ 880.30n 0 880.40n {supply/100} 900.30n {supply/100} 900.40n 0 
+ 920.30n 0 920.40n {supply/100} 940.30n {supply/100} 940.40n 0 
+ 960.30n 0 960.40n {supply/100} 980.30n {supply/100} 980.40n 0 
+ 1000.30n 0 1000.40n {supply/100} 1020.30n {supply/100} 1020.40n 0 
+ 1040.30n 0 1040.40n {supply/100} 1060.30n {supply/100} 1060.40n 0 
+ 1080.30n 0 1080.40n {supply/100} 1100.30n {supply/100} 1100.40n 0 
+ 1120.30n 0 1120.40n {supply/100} 1140.30n {supply/100} 1140.40n 0 
+ 1160.30n 0 1160.40n {supply/100} 1180.30n {supply/100} 1180.40n 0 
+ 1200.30n 0 1200.40n {supply/100} 1220.30n {supply/100} 1220.40n 0 
+ 1240.30n 0 1240.40n {supply/100} 1260.30n {supply/100} 1260.40n 0 
+ 1280.30n 0 1280.40n {supply/100} 1300.30n {supply/100} 1300.40n 0 
+ 1320.30n 0 1320.40n {supply/100} 1340.30n {supply/100} 1340.40n 0 
+ 1360.30n 0 1360.40n {supply/100} 1380.30n {supply/100} 1380.40n 0)
rrowpwrref  rowpwrref_s 0 100
xbufrowpwrref rowpwrref_s 0 0 vddd vddd rowpwrref sky130_fd_sc_hd__buf_2
irow0       0 row0_s pwl(0 0 110.30n 0 110.40n {supply/100} 130.30n {supply/100} 130.40n 0 
+ 750.30n 0 750.40n {supply/100} 770.30n {supply/100} 770.40n 0)
rrow0       row0_s 0 100
xbufrow0    row0_s 0 0 vddd vddd row0 sky130_fd_sc_hd__buf_2
irowpwr0    0 rowpwr0_s pwl(0 0 120.30n 0 120.40n {supply/100} 140.30n {supply/100} 140.40n 0 
+ 760.30n 0 760.40n {supply/100} 780.30n {supply/100} 780.40n 0)
rrowpwr0    rowpwr0_s 0 100
xbufrowpwr0 rowpwr0_s 0 0 vddd vddd rowpwr0 sky130_fd_sc_hd__buf_2
irow1       0 row1_s pwl(0 0 150.30n 0 150.40n {supply/100} 170.30n {supply/100} 170.40n 0 
+ 790.30n 0 790.40n {supply/100} 810.30n {supply/100} 810.40n 0)
rrow1       row1_s 0 100
xbufrow1    row1_s 0 0 vddd vddd row1 sky130_fd_sc_hd__buf_2
irowpwr1    0 rowpwr1_s pwl(0 0 160.30n 0 160.40n {supply/100} 180.30n {supply/100} 180.40n 0 
+ 800.30n 0 800.40n {supply/100} 820.30n {supply/100} 820.40n 0)
rrowpwr1    rowpwr1_s 0 100
xbufrowpwr1 rowpwr1_s 0 0 vddd vddd rowpwr1 sky130_fd_sc_hd__buf_2
irow2       0 row2_s pwl(0 0 190.30n 0 190.40n {supply/100} 210.30n {supply/100} 210.40n 0 
+ 830.30n 0 830.40n {supply/100} 850.30n {supply/100} 850.40n 0)
rrow2       row2_s 0 100
xbufrow2    row2_s 0 0 vddd vddd row2 sky130_fd_sc_hd__buf_2
irowpwr2    0 rowpwr2_s pwl(0 0 200.30n 0 200.40n {supply/100} 220.30n {supply/100} 220.40n 0 
+ 840.30n 0 840.40n {supply/100} 860.30n {supply/100} 860.40n 0)
rrowpwr2    rowpwr2_s 0 100
xbufrowpwr2 rowpwr2_s 0 0 vddd vddd rowpwr2 sky130_fd_sc_hd__buf_2
irow3       0 row3_s pwl(0 0 230.30n 0 230.40n {supply/100} 250.30n {supply/100} 250.40n 0 
+ 870.30n 0 870.40n {supply/100} 890.30n {supply/100} 890.40n 0)
rrow3       row3_s 0 100
xbufrow3    row3_s 0 0 vddd vddd row3 sky130_fd_sc_hd__buf_2
irowpwr3    0 rowpwr3_s pwl(0 0 240.30n 0 240.40n {supply/100} 260.30n {supply/100} 260.40n 0 
+ 880.30n 0 880.40n {supply/100} 900.30n {supply/100} 900.40n 0)
rrowpwr3    rowpwr3_s 0 100
xbufrowpwr3 rowpwr3_s 0 0 vddd vddd rowpwr3 sky130_fd_sc_hd__buf_2
irow4       0 row4_s pwl(0 0 270.30n 0 270.40n {supply/100} 290.30n {supply/100} 290.40n 0 
+ 910.30n 0 910.40n {supply/100} 930.30n {supply/100} 930.40n 0)
rrow4       row4_s 0 100
xbufrow4    row4_s 0 0 vddd vddd row4 sky130_fd_sc_hd__buf_2
irowpwr4    0 rowpwr4_s pwl(0 0 280.30n 0 280.40n {supply/100} 300.30n {supply/100} 300.40n 0 
+ 920.30n 0 920.40n {supply/100} 940.30n {supply/100} 940.40n 0)
rrowpwr4    rowpwr4_s 0 100
xbufrowpwr4 rowpwr4_s 0 0 vddd vddd rowpwr4 sky130_fd_sc_hd__buf_2
irow5       0 row5_s pwl(0 0 310.30n 0 310.40n {supply/100} 330.30n {supply/100} 330.40n 0 
+ 950.30n 0 950.40n {supply/100} 970.30n {supply/100} 970.40n 0)
rrow5       row5_s 0 100
xbufrow5    row5_s 0 0 vddd vddd row5 sky130_fd_sc_hd__buf_2
irowpwr5    0 rowpwr5_s pwl(0 0 320.30n 0 320.40n {supply/100} 340.30n {supply/100} 340.40n 0 
+ 960.30n 0 960.40n {supply/100} 980.30n {supply/100} 980.40n 0)
rrowpwr5    rowpwr5_s 0 100
xbufrowpwr5 rowpwr5_s 0 0 vddd vddd rowpwr5 sky130_fd_sc_hd__buf_2
irow6       0 row6_s pwl(0 0 350.30n 0 350.40n {supply/100} 370.30n {supply/100} 370.40n 0 
+ 990.30n 0 990.40n {supply/100} 1010.30n {supply/100} 1010.40n 0)
rrow6       row6_s 0 100
xbufrow6    row6_s 0 0 vddd vddd row6 sky130_fd_sc_hd__buf_2
irowpwr6    0 rowpwr6_s pwl(0 0 360.30n 0 360.40n {supply/100} 380.30n {supply/100} 380.40n 0 
+ 1000.30n 0 1000.40n {supply/100} 1020.30n {supply/100} 1020.40n 0)
rrowpwr6    rowpwr6_s 0 100
xbufrowpwr6 rowpwr6_s 0 0 vddd vddd rowpwr6 sky130_fd_sc_hd__buf_2
irow7       0 row7_s pwl(0 0 390.30n 0 390.40n {supply/100} 410.30n {supply/100} 410.40n 0 
+ 1030.30n 0 1030.40n {supply/100} 1050.30n {supply/100} 1050.40n 0)
rrow7       row7_s 0 100
xbufrow7    row7_s 0 0 vddd vddd row7 sky130_fd_sc_hd__buf_2
irowpwr7    0 rowpwr7_s pwl(0 0 400.30n 0 400.40n {supply/100} 420.30n {supply/100} 420.40n 0 
+ 1040.30n 0 1040.40n {supply/100} 1060.30n {supply/100} 1060.40n 0)
rrowpwr7    rowpwr7_s 0 100
xbufrowpwr7 rowpwr7_s 0 0 vddd vddd rowpwr7 sky130_fd_sc_hd__buf_2
irow8       0 row8_s pwl(0 0 430.30n 0 430.40n {supply/100} 450.30n {supply/100} 450.40n 0 
+ 1070.30n 0 1070.40n {supply/100} 1090.30n {supply/100} 1090.40n 0)
rrow8       row8_s 0 100
xbufrow8    row8_s 0 0 vddd vddd row8 sky130_fd_sc_hd__buf_2
irowpwr8    0 rowpwr8_s pwl(0 0 440.30n 0 440.40n {supply/100} 460.30n {supply/100} 460.40n 0 
+ 1080.30n 0 1080.40n {supply/100} 1100.30n {supply/100} 1100.40n 0)
rrowpwr8    rowpwr8_s 0 100
xbufrowpwr8 rowpwr8_s 0 0 vddd vddd rowpwr8 sky130_fd_sc_hd__buf_2
irow9       0 row9_s pwl(0 0 470.30n 0 470.40n {supply/100} 490.30n {supply/100} 490.40n 0 
+ 1110.30n 0 1110.40n {supply/100} 1130.30n {supply/100} 1130.40n 0)
rrow9       row9_s 0 100
xbufrow9    row9_s 0 0 vddd vddd row9 sky130_fd_sc_hd__buf_2
irowpwr9    0 rowpwr9_s pwl(0 0 480.30n 0 480.40n {supply/100} 500.30n {supply/100} 500.40n 0 
+ 1120.30n 0 1120.40n {supply/100} 1140.30n {supply/100} 1140.40n 0)
rrowpwr9    rowpwr9_s 0 100
xbufrowpwr9 rowpwr9_s 0 0 vddd vddd rowpwr9 sky130_fd_sc_hd__buf_2
irow10      0 row10_s pwl(0 0 510.30n 0 510.40n {supply/100} 530.30n {supply/100} 530.40n 0 
+ 1150.30n 0 1150.40n {supply/100} 1170.30n {supply/100} 1170.40n 0)
rrow10      row10_s 0 100
xbufrow10   row10_s 0 0 vddd vddd row10 sky130_fd_sc_hd__buf_2
irowpwr10   0 rowpwr10_s pwl(0 0 520.30n 0 520.40n {supply/100} 540.30n {supply/100} 540.40n 0 
+ 1160.30n 0 1160.40n {supply/100} 1180.30n {supply/100} 1180.40n 0)
rrowpwr10   rowpwr10_s 0 100
xbufrowpwr10 rowpwr10_s 0 0 vddd vddd rowpwr10 sky130_fd_sc_hd__buf_2
irow11      0 row11_s pwl(0 0 550.30n 0 550.40n {supply/100} 570.30n {supply/100} 570.40n 0 
+ 1190.30n 0 1190.40n {supply/100} 1210.30n {supply/100} 1210.40n 0)
rrow11      row11_s 0 100
xbufrow11   row11_s 0 0 vddd vddd row11 sky130_fd_sc_hd__buf_2
irowpwr11   0 rowpwr11_s pwl(0 0 560.30n 0 560.40n {supply/100} 580.30n {supply/100} 580.40n 0 
+ 1200.30n 0 1200.40n {supply/100} 1220.30n {supply/100} 1220.40n 0)
rrowpwr11   rowpwr11_s 0 100
xbufrowpwr11 rowpwr11_s 0 0 vddd vddd rowpwr11 sky130_fd_sc_hd__buf_2
irow12      0 row12_s pwl(0 0 590.30n 0 590.40n {supply/100} 610.30n {supply/100} 610.40n 0 
+ 1230.30n 0 1230.40n {supply/100} 1250.30n {supply/100} 1250.40n 0)
rrow12      row12_s 0 100
xbufrow12   row12_s 0 0 vddd vddd row12 sky130_fd_sc_hd__buf_2
irowpwr12   0 rowpwr12_s pwl(0 0 600.30n 0 600.40n {supply/100} 620.30n {supply/100} 620.40n 0 
+ 1240.30n 0 1240.40n {supply/100} 1260.30n {supply/100} 1260.40n 0)
rrowpwr12   rowpwr12_s 0 100
xbufrowpwr12 rowpwr12_s 0 0 vddd vddd rowpwr12 sky130_fd_sc_hd__buf_2
irow13      0 row13_s pwl(0 0 630.30n 0 630.40n {supply/100} 650.30n {supply/100} 650.40n 0 
+ 1270.30n 0 1270.40n {supply/100} 1290.30n {supply/100} 1290.40n 0)
rrow13      row13_s 0 100
xbufrow13   row13_s 0 0 vddd vddd row13 sky130_fd_sc_hd__buf_2
irowpwr13   0 rowpwr13_s pwl(0 0 640.30n 0 640.40n {supply/100} 660.30n {supply/100} 660.40n 0 
+ 1280.30n 0 1280.40n {supply/100} 1300.30n {supply/100} 1300.40n 0)
rrowpwr13   rowpwr13_s 0 100
xbufrowpwr13 rowpwr13_s 0 0 vddd vddd rowpwr13 sky130_fd_sc_hd__buf_2
irow14      0 row14_s pwl(0 0 670.30n 0 670.40n {supply/100} 690.30n {supply/100} 690.40n 0 
+ 1310.30n 0 1310.40n {supply/100} 1330.30n {supply/100} 1330.40n 0)
rrow14      row14_s 0 100
xbufrow14   row14_s 0 0 vddd vddd row14 sky130_fd_sc_hd__buf_2
irowpwr14   0 rowpwr14_s pwl(0 0 680.30n 0 680.40n {supply/100} 700.30n {supply/100} 700.40n 0 
+ 1320.30n 0 1320.40n {supply/100} 1340.30n {supply/100} 1340.40n 0)
rrowpwr14   rowpwr14_s 0 100
xbufrowpwr14 rowpwr14_s 0 0 vddd vddd rowpwr14 sky130_fd_sc_hd__buf_2
irow15      0 row15_s pwl(0 0 710.30n 0 710.40n {supply/100} 730.30n {supply/100} 730.40n 0 
+ 1350.30n 0 1350.40n {supply/100} 1370.30n {supply/100} 1370.40n 0)
rrow15      row15_s 0 100
xbufrow15   row15_s 0 0 vddd vddd row15 sky130_fd_sc_hd__buf_2
irowpwr15   0 rowpwr15_s pwl(0 0 720.30n 0 720.40n {supply/100} 740.30n {supply/100} 740.40n 0 
+ 1360.30n 0 1360.40n {supply/100} 1380.30n {supply/100} 1380.40n 0)
rrowpwr15   rowpwr15_s 0 100
xbufrowpwr15 rowpwr15_s 0 0 vddd vddd rowpwr15 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------- read periphery
xpower     vdd 0 en_read vddp idle read_power
xctrl      vdd vddp 0 vdd en_read idle clk read pch sae smp smpb wlpulse read_ctrl
xrow0      vddp 0 idle wlpulse row0 rowpwr0 wl0 vddr0 row_driver
xrow1      vddp 0 idle wlpulse row1 rowpwr1 wl1 vddr1 row_driver
xrow2      vddp 0 idle wlpulse row2 rowpwr2 wl2 vddr2 row_driver
xrow3      vddp 0 idle wlpulse row3 rowpwr3 wl3 vddr3 row_driver
xrow4      vddp 0 idle wlpulse row4 rowpwr4 wl4 vddr4 row_driver
xrow5      vddp 0 idle wlpulse row5 rowpwr5 wl5 vddr5 row_driver
xrow6      vddp 0 idle wlpulse row6 rowpwr6 wl6 vddr6 row_driver
xrow7      vddp 0 idle wlpulse row7 rowpwr7 wl7 vddr7 row_driver
xrow8      vddp 0 idle wlpulse row8 rowpwr8 wl8 vddr8 row_driver
xrow9      vddp 0 idle wlpulse row9 rowpwr9 wl9 vddr9 row_driver
xrow10     vddp 0 idle wlpulse row10 rowpwr10 wl10 vddr10 row_driver
xrow11     vddp 0 idle wlpulse row11 rowpwr11 wl11 vddr11 row_driver
xrow12     vddp 0 idle wlpulse row12 rowpwr12 wl12 vddr12 row_driver
xrow13     vddp 0 idle wlpulse row13 rowpwr13 wl13 vddr13 row_driver
xrow14     vddp 0 idle wlpulse row14 rowpwr14 wl14 vddr14 row_driver
xrow15     vddp 0 idle wlpulse row15 rowpwr15 wl15 vddr15 row_driver
xrowref    vddp 0 idle wlpulse rowref rowpwrref wlr vddrf row_driver

* ---------------------------------------------------------- column
xcol       vdd vdd vddp idle
+ vddr0 vddr1 vddr2 vddr3 vddr4 vddr5 vddr6 vddr7 vddr8 vddr9 vddr10 vddr11 vddr12 vddr13 vddr14 vddr15
+ vddrf 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr pch sae smp smpb vref q column

* the sequencer's flop on Q
xqload     q 0 0 vddd vddd qload sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------- other 15 columns
* Copies of the drawn devices, 15 wide, that load the shared nets. The
* cell inverters of each row have their input at VDD/2, where they draw
* their largest current, and drive 15 bitlines lumped in one node.
xinvp0     yload0 xbias vddr0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn0     yload0 xbias nload0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit0    nload0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass0     blload wl0 yload0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp1     yload1 xbias vddr1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn1     yload1 xbias nload1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit1    nload1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass1     blload wl1 yload1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp2     yload2 xbias vddr2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn2     yload2 xbias nload2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit2    nload2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass2     blload wl2 yload2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp3     yload3 xbias vddr3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn3     yload3 xbias nload3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit3    nload3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass3     blload wl3 yload3 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp4     yload4 xbias vddr4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn4     yload4 xbias nload4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit4    nload4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass4     blload wl4 yload4 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp5     yload5 xbias vddr5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn5     yload5 xbias nload5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit5    nload5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass5     blload wl5 yload5 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp6     yload6 xbias vddr6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn6     yload6 xbias nload6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit6    nload6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass6     blload wl6 yload6 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp7     yload7 xbias vddr7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn7     yload7 xbias nload7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit7    nload7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass7     blload wl7 yload7 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp8     yload8 xbias vddr8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn8     yload8 xbias nload8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit8    nload8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass8     blload wl8 yload8 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp9     yload9 xbias vddr9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn9     yload9 xbias nload9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit9    nload9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass9     blload wl9 yload9 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp10    yload10 xbias vddr10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn10    yload10 xbias nload10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit10   nload10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass10    blload wl10 yload10 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp11    yload11 xbias vddr11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn11    yload11 xbias nload11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit11   nload11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass11    blload wl11 yload11 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp12    yload12 xbias vddr12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn12    yload12 xbias nload12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit12   nload12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass12    blload wl12 yload12 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp13    yload13 xbias vddr13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn13    yload13 xbias nload13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit13   nload13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass13    blload wl13 yload13 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp14    yload14 xbias vddr14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn14    yload14 xbias nload14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit14   nload14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass14    blload wl14 yload14 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp15    yload15 xbias vddr15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn15    yload15 xbias nload15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit15   nload15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass15    blload wl15 yload15 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvpref   yrload xrload vddrf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvnref   yrload xrload nrload 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimitref  nrload vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpassref   blrload wlr yrload 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmpnref   xrload smp vref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmppref   xrload smpb vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* the replicas' middle nodes, 15 times the capacitance of XR
cxrload    xrload 0 286.5f
xpreblload blload pch 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cblload    blload 0 525f
xpreblrload blrload pch 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cblrload   blrload 0 525f
* the amplifiers' enable inverters on SAE
xsaebpload saebload sae vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsaebnload saebload sae 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
csaebload  saebload 0 180f

* ---------------------------------------------------------- pass gate ceiling
* The cell's pass gate with its gate at the word line's high level and
* 100 nA out of its source: VDD - Vtn as BL sees it
xceiling   vddp vddp ceilnode 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
iceiling   ceilnode 0 100n

* ---------------------------------------------------------- wire loads
* Row and control wires across 16 column pitches of about 8 um at 0.2 fF/um
cwl0       wl0 0 26f
cvddr0     vddr0 0 26f
cwl1       wl1 0 26f
cvddr1     vddr1 0 26f
cwl2       wl2 0 26f
cvddr2     vddr2 0 26f
cwl3       wl3 0 26f
cvddr3     vddr3 0 26f
cwl4       wl4 0 26f
cvddr4     vddr4 0 26f
cwl5       wl5 0 26f
cvddr5     vddr5 0 26f
cwl6       wl6 0 26f
cvddr6     vddr6 0 26f
cwl7       wl7 0 26f
cvddr7     vddr7 0 26f
cwl8       wl8 0 26f
cvddr8     vddr8 0 26f
cwl9       wl9 0 26f
cvddr9     vddr9 0 26f
cwl10      wl10 0 26f
cvddr10    vddr10 0 26f
cwl11      wl11 0 26f
cvddr11    vddr11 0 26f
cwl12      wl12 0 26f
cvddr12    vddr12 0 26f
cwl13      wl13 0 26f
cvddr13    vddr13 0 26f
cwl14      wl14 0 26f
cvddr14    vddr14 0 26f
cwl15      wl15 0 26f
cvddr15    vddr15 0 26f
cwlr       wlr 0 26f
cvddrf     vddrf 0 26f
cpch       pch 0 26f
csae       sae 0 26f
csmp       smp 0 26f
csmpb      smpb 0 26f
cvref      vref 0 26f

* ---------------------------------------------------------- forced pattern
* A fixture of 1 mS holds X of each cell at its level for 18 ns and lets
* it go 2 ns before READ rises, so X then takes the row supply's kick
* just as XR does. It also holds X at VDD/2 for the operating point,
* which failed at ss, 0 C, 1.98 V with the middle nodes free.
bhold0     0 xcol.xcell0.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell0.x)) : 0) +
+ ((time>90n && time<108n) ? (supply - v(xcol.xcell0.x)) :
+ ((time>730n && time<748n) ? (0 - v(xcol.xcell0.x)) : 0)))
bhold1     0 xcol.xcell1.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell1.x)) : 0) +
+ ((time>130n && time<148n) ? (supply/2-0.100 - v(xcol.xcell1.x)) :
+ ((time>770n && time<788n) ? (supply/2+0.100 - v(xcol.xcell1.x)) : 0)))
bhold2     0 xcol.xcell2.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell2.x)) : 0) +
+ ((time>170n && time<188n) ? (supply/2+0.100 - v(xcol.xcell2.x)) :
+ ((time>810n && time<828n) ? (supply/2-0.100 - v(xcol.xcell2.x)) : 0)))
bhold3     0 xcol.xcell3.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell3.x)) : 0) +
+ ((time>210n && time<228n) ? (supply - v(xcol.xcell3.x)) :
+ ((time>850n && time<868n) ? (0 - v(xcol.xcell3.x)) : 0)))
bhold4     0 xcol.xcell4.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell4.x)) : 0) +
+ ((time>250n && time<268n) ? (supply/2-0.100 - v(xcol.xcell4.x)) :
+ ((time>890n && time<908n) ? (supply/2+0.100 - v(xcol.xcell4.x)) : 0)))
bhold5     0 xcol.xcell5.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell5.x)) : 0) +
+ ((time>290n && time<308n) ? (0 - v(xcol.xcell5.x)) :
+ ((time>930n && time<948n) ? (supply - v(xcol.xcell5.x)) : 0)))
bhold6     0 xcol.xcell6.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell6.x)) : 0) +
+ ((time>330n && time<348n) ? (supply/2+0.020 - v(xcol.xcell6.x)) :
+ ((time>970n && time<988n) ? (supply/2-0.020 - v(xcol.xcell6.x)) : 0)))
bhold7     0 xcol.xcell7.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell7.x)) : 0) +
+ ((time>370n && time<388n) ? (supply/2+0.100 - v(xcol.xcell7.x)) :
+ ((time>1010n && time<1028n) ? (supply/2-0.100 - v(xcol.xcell7.x)) : 0)))
bhold8     0 xcol.xcell8.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell8.x)) : 0) +
+ ((time>410n && time<428n) ? (0 - v(xcol.xcell8.x)) :
+ ((time>1050n && time<1068n) ? (supply - v(xcol.xcell8.x)) : 0)))
bhold9     0 xcol.xcell9.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell9.x)) : 0) +
+ ((time>450n && time<468n) ? (supply/2-0.100 - v(xcol.xcell9.x)) :
+ ((time>1090n && time<1108n) ? (supply/2+0.100 - v(xcol.xcell9.x)) : 0)))
bhold10    0 xcol.xcell10.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell10.x)) : 0) +
+ ((time>490n && time<508n) ? (supply/2+0.100 - v(xcol.xcell10.x)) :
+ ((time>1130n && time<1148n) ? (supply/2-0.100 - v(xcol.xcell10.x)) : 0)))
bhold11    0 xcol.xcell11.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell11.x)) : 0) +
+ ((time>530n && time<548n) ? (supply - v(xcol.xcell11.x)) :
+ ((time>1170n && time<1188n) ? (0 - v(xcol.xcell11.x)) : 0)))
bhold12    0 xcol.xcell12.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell12.x)) : 0) +
+ ((time>570n && time<588n) ? (supply/2-0.020 - v(xcol.xcell12.x)) :
+ ((time>1210n && time<1228n) ? (supply/2+0.020 - v(xcol.xcell12.x)) : 0)))
bhold13    0 xcol.xcell13.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell13.x)) : 0) +
+ ((time>610n && time<628n) ? (supply/2-0.100 - v(xcol.xcell13.x)) :
+ ((time>1250n && time<1268n) ? (supply/2+0.100 - v(xcol.xcell13.x)) : 0)))
bhold14    0 xcol.xcell14.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell14.x)) : 0) +
+ ((time>650n && time<668n) ? (supply/2+0.100 - v(xcol.xcell14.x)) :
+ ((time>1290n && time<1308n) ? (supply/2-0.100 - v(xcol.xcell14.x)) : 0)))
bhold15    0 xcol.xcell15.x i=1m*((time<=0 ? (supply/2 - v(xcol.xcell15.x)) : 0) +
+ ((time>690n && time<708n) ? (0 - v(xcol.xcell15.x)) :
+ ((time>1330n && time<1348n) ? (supply - v(xcol.xcell15.x)) : 0)))

* ---------------------------------------------------------- measurements
.control
set num_threads=1
save sae q vdd xcol.bl xcol.blr vddrf vref wlr
save ceilnode vddr0 vddr1 vddr2 vddr3 vddr4 vddr5 vddr6
save vddr7 vddr8 vddr9 vddr10 vddr11 vddr12 vddr13 vddr14
save vddr15 xcol.xcell0.x xcol.xcell1.x xcol.xcell2.x xcol.xcell3.x xcol.xcell4.x xcol.xcell5.x xcol.xcell6.x
save xcol.xcell7.x xcol.xcell8.x xcol.xcell9.x xcol.xcell10.x xcol.xcell11.x xcol.xcell12.x xcol.xcell13.x xcol.xcell14.x
save xcol.xcell15.x
tran 20p 1382n 0 100p

let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply/2
let errors = 0
let failures = 0
let weak_errors = 0
let margin_100 = 10
let margin_20 = 10
let blr_max = -10
let droop_row = 0
let droop_ref = 0
let droop_gap = 0
compose expected values 1 0 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 0 1
* 1 rail, 2 VDD/2 +-100 mV, 3 VDD/2 +-20 mV
compose kind values 1 1 2 2 2 2 1 1 2 2 1 1 3 3 2 2 1 1 2 2 2 2 1 1 3 3 2 2 2 2 1 1
compose cycle values 6 38 8 40 10 42 12 44 14 46 16 48 18 50 20 52 22 54 24 56 26 58 28 60 30 62 32 64 34 66 36 68

let ceiling_v = -10
* Lowest VDDR of the read row from 1.2 ns after its rise to 4 ns
let rowlows = vector(32)
let rowlow = -10
meas tran rowlow min v(vddr0) from=121.2n to=124n
let rowlows[0] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr0) from=761.2n to=764n
let rowlows[1] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr1) from=161.2n to=164n
let rowlows[2] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr1) from=801.2n to=804n
let rowlows[3] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr2) from=201.2n to=204n
let rowlows[4] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr2) from=841.2n to=844n
let rowlows[5] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr3) from=241.2n to=244n
let rowlows[6] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr3) from=881.2n to=884n
let rowlows[7] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr4) from=281.2n to=284n
let rowlows[8] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr4) from=921.2n to=924n
let rowlows[9] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr5) from=321.2n to=324n
let rowlows[10] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr5) from=961.2n to=964n
let rowlows[11] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr6) from=361.2n to=364n
let rowlows[12] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr6) from=1001.2n to=1004n
let rowlows[13] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr7) from=401.2n to=404n
let rowlows[14] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr7) from=1041.2n to=1044n
let rowlows[15] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr8) from=441.2n to=444n
let rowlows[16] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr8) from=1081.2n to=1084n
let rowlows[17] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr9) from=481.2n to=484n
let rowlows[18] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr9) from=1121.2n to=1124n
let rowlows[19] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr10) from=521.2n to=524n
let rowlows[20] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr10) from=1161.2n to=1164n
let rowlows[21] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr11) from=561.2n to=564n
let rowlows[22] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr11) from=1201.2n to=1204n
let rowlows[23] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr12) from=601.2n to=604n
let rowlows[24] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr12) from=1241.2n to=1244n
let rowlows[25] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr13) from=641.2n to=644n
let rowlows[26] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr13) from=1281.2n to=1284n
let rowlows[27] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr14) from=681.2n to=684n
let rowlows[28] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr14) from=1321.2n to=1324n
let rowlows[29] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr15) from=721.2n to=724n
let rowlows[30] = rowlow
let rowlow = -10
meas tran rowlow min v(vddr15) from=1361.2n to=1364n
let rowlows[31] = rowlow

let fire_first = 120e-9
let fire_last = 1364e-9
meas tran ceiling_v min v(ceilnode) from=$&fire_first to=$&fire_last
let n = 0
while n lt 32
  let row = floor(n/2)
  let edge = cycle[n]*20e-9
  let sample = edge + 19.5e-9
  let before = edge - 0.5e-9
  let settled = edge + 1.2e-9
  let fire = -1
  let qout = -10
  let bitline = -10
  let reference = -10
  let rowhigh = -10
  let refhigh = -10
  let vddnow = -10
  meas tran fire when v(sae)=$&half rise=1 td=$&edge
  meas tran bitline find v(xcol.bl) at=$&fire
  meas tran reference find v(xcol.blr) at=$&fire
  meas tran qout find v(q) at=$&sample
  let rowhigh = rowlows[n]
  meas tran refhigh min v(vddrf) from=$&settled to=$&fire
  meas tran vddnow find v(vdd) at=$&before
  if fire lt 0 or fire gt sample or qout lt -5 or bitline lt -5 or reference lt -5 or rowhigh lt -5 or refhigh lt -5
    let failures = failures + 1
  end
  let bit = qout gt half
  let margin = (bitline - reference)*(1 - 2*expected[n])
  if kind[n] eq 3
    if bit ne expected[n]
      let weak_errors = weak_errors + 1
    end
    if margin lt margin_20
      let margin_20 = margin
    end
  else
    if bit ne expected[n]
      let errors = errors + 1
    end
    if kind[n] eq 2 and margin lt margin_100
      let margin_100 = margin
    end
  end
  if vddnow - rowhigh gt droop_row
    let droop_row = vddnow - rowhigh
  end
  if abs(rowhigh - refhigh) gt droop_gap
    let droop_gap = abs(rowhigh - refhigh)
  end
  if vddnow - refhigh gt droop_ref
    let droop_ref = vddnow - refhigh
  end
  let thiskind = kind[n]
  let thisbit = expected[n]
  echo read $&n row $&row kind $&thiskind expected $&thisbit q $&bit bl $&bitline blr $&reference margin $&margin vddr $&rowhigh vddrf $&refhigh
  if reference gt blr_max
    let blr_max = reference
  end
  let n = n + 1
end

* A read that could not be measured counts as an error.
let bit_errors = errors + failures
let margin_100_mv = margin_100*1000
let blr_headroom_mv = (ceiling_v - 0.1 - blr_max)*1000
let margin_20_mv = margin_20*1000
let blr_max_v = blr_max
let droop_vddr_mv = droop_row*1000
let droop_vddrf_mv = droop_ref*1000
let droop_gap_mv = droop_gap*1000
print bit_errors margin_100_mv margin_20_mv weak_errors blr_max_v blr_headroom_mv droop_vddr_mv droop_vddrf_mv droop_gap_mv failures
rusage time
.endc

.end
