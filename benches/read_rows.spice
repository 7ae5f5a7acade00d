* ------------------------------------------------------------------ *
* read_rows.spice  read controls for 16 rows in turn                 *
* ------------------------------------------------------------------ *
* Written by benches/generate.py; edit the generator, not this file.

* Ideal 1.8 V steps into 100 ohm, then kit buffers on the bench's vdd,
* as the sequencer drives the array. ROW, ROWREF and READ change
* 0.3 ns after falling edges, ROWPWR and ROWPWRREF after rising ones.
* Row r is read in the cycle that starts at 10 + 20 * (4 + 2r) ns;
* the shift register would load its Q at the next rising edge.

* ---------------------------------------------------------- clock and wake-up
iclk_s 0 clk_s pulse(0 {1.8/100} 10n 0.1n 0.1n 9.9n 20n)
rclk_s clk_s 0 100
xbuf_clk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_8
ienr_s 0 enr_s pwl(0 0 10n 0 10.1n {1.8/100})
renr_s enr_s 0 100
xbuf_enr enr_s 0 0 vdd vdd en_read sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------- shared controls
iread_s 0 read_s pwl(
+ 0 0 80.30n 0 80.40n {1.8/100} 100.30n {1.8/100} 100.40n 0 120.30n 0 120.40n {1.8/100}
+ 140.30n {1.8/100} 140.40n 0 160.30n 0 160.40n {1.8/100} 180.30n {1.8/100} 180.40n 0 200.30n 0 200.40n {1.8/100}
+ 220.30n {1.8/100} 220.40n 0 240.30n 0 240.40n {1.8/100} 260.30n {1.8/100} 260.40n 0 280.30n 0 280.40n {1.8/100}
+ 300.30n {1.8/100} 300.40n 0 320.30n 0 320.40n {1.8/100} 340.30n {1.8/100} 340.40n 0 360.30n 0 360.40n {1.8/100}
+ 380.30n {1.8/100} 380.40n 0 400.30n 0 400.40n {1.8/100} 420.30n {1.8/100} 420.40n 0 440.30n 0 440.40n {1.8/100}
+ 460.30n {1.8/100} 460.40n 0 480.30n 0 480.40n {1.8/100} 500.30n {1.8/100} 500.40n 0 520.30n 0 520.40n {1.8/100}
+ 540.30n {1.8/100} 540.40n 0 560.30n 0 560.40n {1.8/100} 580.30n {1.8/100} 580.40n 0 600.30n 0 600.40n {1.8/100}
+ 620.30n {1.8/100} 620.40n 0 640.30n 0 640.40n {1.8/100} 660.30n {1.8/100} 660.40n 0 680.30n 0 680.40n {1.8/100}
+ 700.30n {1.8/100} 700.40n 0
+ )
rread_s read_s 0 100
xbuf_read read_s 0 0 vdd vdd read sky130_fd_sc_hd__buf_2
irowref_s 0 rowref_s pwl(
+ 0 0 80.30n 0 80.40n {1.8/100} 100.30n {1.8/100} 100.40n 0 120.30n 0 120.40n {1.8/100}
+ 140.30n {1.8/100} 140.40n 0 160.30n 0 160.40n {1.8/100} 180.30n {1.8/100} 180.40n 0 200.30n 0 200.40n {1.8/100}
+ 220.30n {1.8/100} 220.40n 0 240.30n 0 240.40n {1.8/100} 260.30n {1.8/100} 260.40n 0 280.30n 0 280.40n {1.8/100}
+ 300.30n {1.8/100} 300.40n 0 320.30n 0 320.40n {1.8/100} 340.30n {1.8/100} 340.40n 0 360.30n 0 360.40n {1.8/100}
+ 380.30n {1.8/100} 380.40n 0 400.30n 0 400.40n {1.8/100} 420.30n {1.8/100} 420.40n 0 440.30n 0 440.40n {1.8/100}
+ 460.30n {1.8/100} 460.40n 0 480.30n 0 480.40n {1.8/100} 500.30n {1.8/100} 500.40n 0 520.30n 0 520.40n {1.8/100}
+ 540.30n {1.8/100} 540.40n 0 560.30n 0 560.40n {1.8/100} 580.30n {1.8/100} 580.40n 0 600.30n 0 600.40n {1.8/100}
+ 620.30n {1.8/100} 620.40n 0 640.30n 0 640.40n {1.8/100} 660.30n {1.8/100} 660.40n 0 680.30n 0 680.40n {1.8/100}
+ 700.30n {1.8/100} 700.40n 0
+ )
rrowref_s rowref_s 0 100
xbuf_rowref rowref_s 0 0 vdd vdd rowref sky130_fd_sc_hd__buf_2
irowpwrref_s 0 rowpwrref_s pwl(
+ 0 0 90.30n 0 90.40n {1.8/100} 110.30n {1.8/100} 110.40n 0 130.30n 0 130.40n {1.8/100}
+ 150.30n {1.8/100} 150.40n 0 170.30n 0 170.40n {1.8/100} 190.30n {1.8/100} 190.40n 0 210.30n 0 210.40n {1.8/100}
+ 230.30n {1.8/100} 230.40n 0 250.30n 0 250.40n {1.8/100} 270.30n {1.8/100} 270.40n 0 290.30n 0 290.40n {1.8/100}
+ 310.30n {1.8/100} 310.40n 0 330.30n 0 330.40n {1.8/100} 350.30n {1.8/100} 350.40n 0 370.30n 0 370.40n {1.8/100}
+ 390.30n {1.8/100} 390.40n 0 410.30n 0 410.40n {1.8/100} 430.30n {1.8/100} 430.40n 0 450.30n 0 450.40n {1.8/100}
+ 470.30n {1.8/100} 470.40n 0 490.30n 0 490.40n {1.8/100} 510.30n {1.8/100} 510.40n 0 530.30n 0 530.40n {1.8/100}
+ 550.30n {1.8/100} 550.40n 0 570.30n 0 570.40n {1.8/100} 590.30n {1.8/100} 590.40n 0 610.30n 0 610.40n {1.8/100}
+ 630.30n {1.8/100} 630.40n 0 650.30n 0 650.40n {1.8/100} 670.30n {1.8/100} 670.40n 0 690.30n 0 690.40n {1.8/100}
+ 710.30n {1.8/100} 710.40n 0
+ )
rrowpwrref_s rowpwrref_s 0 100
xbuf_rowpwrref rowpwrref_s 0 0 vdd vdd rowpwrref sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------- rows
irow0_s 0 row0_s pwl(
+ 0 0 80.30n 0 80.40n {1.8/100} 100.30n {1.8/100} 100.40n 0
+ )
rrow0_s row0_s 0 100
xbuf_row0 row0_s 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_2
irowpwr0_s 0 rowpwr0_s pwl(
+ 0 0 90.30n 0 90.40n {1.8/100} 110.30n {1.8/100} 110.40n 0
+ )
rrowpwr0_s rowpwr0_s 0 100
xbuf_rowpwr0 rowpwr0_s 0 0 vdd vdd rowpwr0 sky130_fd_sc_hd__buf_2
irow1_s 0 row1_s pwl(
+ 0 0 120.30n 0 120.40n {1.8/100} 140.30n {1.8/100} 140.40n 0
+ )
rrow1_s row1_s 0 100
xbuf_row1 row1_s 0 0 vdd vdd row1 sky130_fd_sc_hd__buf_2
irowpwr1_s 0 rowpwr1_s pwl(
+ 0 0 130.30n 0 130.40n {1.8/100} 150.30n {1.8/100} 150.40n 0
+ )
rrowpwr1_s rowpwr1_s 0 100
xbuf_rowpwr1 rowpwr1_s 0 0 vdd vdd rowpwr1 sky130_fd_sc_hd__buf_2
irow2_s 0 row2_s pwl(
+ 0 0 160.30n 0 160.40n {1.8/100} 180.30n {1.8/100} 180.40n 0
+ )
rrow2_s row2_s 0 100
xbuf_row2 row2_s 0 0 vdd vdd row2 sky130_fd_sc_hd__buf_2
irowpwr2_s 0 rowpwr2_s pwl(
+ 0 0 170.30n 0 170.40n {1.8/100} 190.30n {1.8/100} 190.40n 0
+ )
rrowpwr2_s rowpwr2_s 0 100
xbuf_rowpwr2 rowpwr2_s 0 0 vdd vdd rowpwr2 sky130_fd_sc_hd__buf_2
irow3_s 0 row3_s pwl(
+ 0 0 200.30n 0 200.40n {1.8/100} 220.30n {1.8/100} 220.40n 0
+ )
rrow3_s row3_s 0 100
xbuf_row3 row3_s 0 0 vdd vdd row3 sky130_fd_sc_hd__buf_2
irowpwr3_s 0 rowpwr3_s pwl(
+ 0 0 210.30n 0 210.40n {1.8/100} 230.30n {1.8/100} 230.40n 0
+ )
rrowpwr3_s rowpwr3_s 0 100
xbuf_rowpwr3 rowpwr3_s 0 0 vdd vdd rowpwr3 sky130_fd_sc_hd__buf_2
irow4_s 0 row4_s pwl(
+ 0 0 240.30n 0 240.40n {1.8/100} 260.30n {1.8/100} 260.40n 0
+ )
rrow4_s row4_s 0 100
xbuf_row4 row4_s 0 0 vdd vdd row4 sky130_fd_sc_hd__buf_2
irowpwr4_s 0 rowpwr4_s pwl(
+ 0 0 250.30n 0 250.40n {1.8/100} 270.30n {1.8/100} 270.40n 0
+ )
rrowpwr4_s rowpwr4_s 0 100
xbuf_rowpwr4 rowpwr4_s 0 0 vdd vdd rowpwr4 sky130_fd_sc_hd__buf_2
irow5_s 0 row5_s pwl(
+ 0 0 280.30n 0 280.40n {1.8/100} 300.30n {1.8/100} 300.40n 0
+ )
rrow5_s row5_s 0 100
xbuf_row5 row5_s 0 0 vdd vdd row5 sky130_fd_sc_hd__buf_2
irowpwr5_s 0 rowpwr5_s pwl(
+ 0 0 290.30n 0 290.40n {1.8/100} 310.30n {1.8/100} 310.40n 0
+ )
rrowpwr5_s rowpwr5_s 0 100
xbuf_rowpwr5 rowpwr5_s 0 0 vdd vdd rowpwr5 sky130_fd_sc_hd__buf_2
irow6_s 0 row6_s pwl(
+ 0 0 320.30n 0 320.40n {1.8/100} 340.30n {1.8/100} 340.40n 0
+ )
rrow6_s row6_s 0 100
xbuf_row6 row6_s 0 0 vdd vdd row6 sky130_fd_sc_hd__buf_2
irowpwr6_s 0 rowpwr6_s pwl(
+ 0 0 330.30n 0 330.40n {1.8/100} 350.30n {1.8/100} 350.40n 0
+ )
rrowpwr6_s rowpwr6_s 0 100
xbuf_rowpwr6 rowpwr6_s 0 0 vdd vdd rowpwr6 sky130_fd_sc_hd__buf_2
irow7_s 0 row7_s pwl(
+ 0 0 360.30n 0 360.40n {1.8/100} 380.30n {1.8/100} 380.40n 0
+ )
rrow7_s row7_s 0 100
xbuf_row7 row7_s 0 0 vdd vdd row7 sky130_fd_sc_hd__buf_2
irowpwr7_s 0 rowpwr7_s pwl(
+ 0 0 370.30n 0 370.40n {1.8/100} 390.30n {1.8/100} 390.40n 0
+ )
rrowpwr7_s rowpwr7_s 0 100
xbuf_rowpwr7 rowpwr7_s 0 0 vdd vdd rowpwr7 sky130_fd_sc_hd__buf_2
irow8_s 0 row8_s pwl(
+ 0 0 400.30n 0 400.40n {1.8/100} 420.30n {1.8/100} 420.40n 0
+ )
rrow8_s row8_s 0 100
xbuf_row8 row8_s 0 0 vdd vdd row8 sky130_fd_sc_hd__buf_2
irowpwr8_s 0 rowpwr8_s pwl(
+ 0 0 410.30n 0 410.40n {1.8/100} 430.30n {1.8/100} 430.40n 0
+ )
rrowpwr8_s rowpwr8_s 0 100
xbuf_rowpwr8 rowpwr8_s 0 0 vdd vdd rowpwr8 sky130_fd_sc_hd__buf_2
irow9_s 0 row9_s pwl(
+ 0 0 440.30n 0 440.40n {1.8/100} 460.30n {1.8/100} 460.40n 0
+ )
rrow9_s row9_s 0 100
xbuf_row9 row9_s 0 0 vdd vdd row9 sky130_fd_sc_hd__buf_2
irowpwr9_s 0 rowpwr9_s pwl(
+ 0 0 450.30n 0 450.40n {1.8/100} 470.30n {1.8/100} 470.40n 0
+ )
rrowpwr9_s rowpwr9_s 0 100
xbuf_rowpwr9 rowpwr9_s 0 0 vdd vdd rowpwr9 sky130_fd_sc_hd__buf_2
irow10_s 0 row10_s pwl(
+ 0 0 480.30n 0 480.40n {1.8/100} 500.30n {1.8/100} 500.40n 0
+ )
rrow10_s row10_s 0 100
xbuf_row10 row10_s 0 0 vdd vdd row10 sky130_fd_sc_hd__buf_2
irowpwr10_s 0 rowpwr10_s pwl(
+ 0 0 490.30n 0 490.40n {1.8/100} 510.30n {1.8/100} 510.40n 0
+ )
rrowpwr10_s rowpwr10_s 0 100
xbuf_rowpwr10 rowpwr10_s 0 0 vdd vdd rowpwr10 sky130_fd_sc_hd__buf_2
irow11_s 0 row11_s pwl(
+ 0 0 520.30n 0 520.40n {1.8/100} 540.30n {1.8/100} 540.40n 0
+ )
rrow11_s row11_s 0 100
xbuf_row11 row11_s 0 0 vdd vdd row11 sky130_fd_sc_hd__buf_2
irowpwr11_s 0 rowpwr11_s pwl(
+ 0 0 530.30n 0 530.40n {1.8/100} 550.30n {1.8/100} 550.40n 0
+ )
rrowpwr11_s rowpwr11_s 0 100
xbuf_rowpwr11 rowpwr11_s 0 0 vdd vdd rowpwr11 sky130_fd_sc_hd__buf_2
irow12_s 0 row12_s pwl(
+ 0 0 560.30n 0 560.40n {1.8/100} 580.30n {1.8/100} 580.40n 0
+ )
rrow12_s row12_s 0 100
xbuf_row12 row12_s 0 0 vdd vdd row12 sky130_fd_sc_hd__buf_2
irowpwr12_s 0 rowpwr12_s pwl(
+ 0 0 570.30n 0 570.40n {1.8/100} 590.30n {1.8/100} 590.40n 0
+ )
rrowpwr12_s rowpwr12_s 0 100
xbuf_rowpwr12 rowpwr12_s 0 0 vdd vdd rowpwr12 sky130_fd_sc_hd__buf_2
irow13_s 0 row13_s pwl(
+ 0 0 600.30n 0 600.40n {1.8/100} 620.30n {1.8/100} 620.40n 0
+ )
rrow13_s row13_s 0 100
xbuf_row13 row13_s 0 0 vdd vdd row13 sky130_fd_sc_hd__buf_2
irowpwr13_s 0 rowpwr13_s pwl(
+ 0 0 610.30n 0 610.40n {1.8/100} 630.30n {1.8/100} 630.40n 0
+ )
rrowpwr13_s rowpwr13_s 0 100
xbuf_rowpwr13 rowpwr13_s 0 0 vdd vdd rowpwr13 sky130_fd_sc_hd__buf_2
irow14_s 0 row14_s pwl(
+ 0 0 640.30n 0 640.40n {1.8/100} 660.30n {1.8/100} 660.40n 0
+ )
rrow14_s row14_s 0 100
xbuf_row14 row14_s 0 0 vdd vdd row14 sky130_fd_sc_hd__buf_2
irowpwr14_s 0 rowpwr14_s pwl(
+ 0 0 650.30n 0 650.40n {1.8/100} 670.30n {1.8/100} 670.40n 0
+ )
rrowpwr14_s rowpwr14_s 0 100
xbuf_rowpwr14 rowpwr14_s 0 0 vdd vdd rowpwr14 sky130_fd_sc_hd__buf_2
irow15_s 0 row15_s pwl(
+ 0 0 680.30n 0 680.40n {1.8/100} 700.30n {1.8/100} 700.40n 0
+ )
rrow15_s row15_s 0 100
xbuf_row15 row15_s 0 0 vdd vdd row15 sky130_fd_sc_hd__buf_2
irowpwr15_s 0 rowpwr15_s pwl(
+ 0 0 690.30n 0 690.40n {1.8/100} 710.30n {1.8/100} 710.40n 0
+ )
rrowpwr15_s rowpwr15_s 0 100
xbuf_rowpwr15 rowpwr15_s 0 0 vdd vdd rowpwr15 sky130_fd_sc_hd__buf_2
