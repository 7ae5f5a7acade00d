* ------------------------------------------------------------------ *
* whole_circuit.spice  column, drivers and sequencer for the whole run *
* ------------------------------------------------------------------ *

* The decks that include this set supply, period, count, scale,
* tstart and tread.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/column.spice
.include $ROOT/design/array.spice

* ---------------------------------------------------------- supplies
* Norton supplies of 0.1 ohm: no source branch current has to converge
* to the cells' 1e-20 A tolerance. Each one's current is its resistor's
* current less the source's.
idd_array   0 vdda_sup {supply/0.1}
rdd_array   vdda_sup 0 0.1
idd_column  0 vddc_sup {supply/0.1}
rdd_column  vddc_sup 0 0.1
idd_loads   0 vddl_sup {supply/0.1}
rdd_loads   vddl_sup 0 0.1
idd_digital 0 vddd_sup {supply/0.1}
rdd_digital vddd_sup 0 0.1

* ---------------------------------------------------------- stimulus
* Controls and clocks are Norton sources (current into 100 ohm): a
* voltage source adds a branch current near zero that cannot converge
* to the 1e-20 A tolerance that the cells need.
irst    0 rst_a   pwl(0 0 1u 0 1.001u {supply/100})
rrst    rst_a   0 100
istart  0 start_a pulse(0 {supply/100} {tstart} 100p 100p 19.9n 1)
rstart  start_a 0 100
* CLK_READ starts once READY is up, as the clock controller does
iclkr   0 clkr_s  pulse(0 {supply/100} {tread} 100p 100p 9.9n 20n)
rclkr   clkr_s  0 100
xclkbuf clkr_s 0 0 vddd_sup vddd_sup clk sky130_fd_sc_hd__clkbuf_8

* settle window pins, from the count and scale parameters
icnt0  0 cnt0  {supply/100*(floor(count/pow(2,0))-2*floor(count/pow(2,1)))}
rcnt0  cnt0  0 100
icnt1  0 cnt1  {supply/100*(floor(count/pow(2,1))-2*floor(count/pow(2,2)))}
rcnt1  cnt1  0 100
icnt2  0 cnt2  {supply/100*(floor(count/pow(2,2))-2*floor(count/pow(2,3)))}
rcnt2  cnt2  0 100
icnt3  0 cnt3  {supply/100*(floor(count/pow(2,3))-2*floor(count/pow(2,4)))}
rcnt3  cnt3  0 100
icnt4  0 cnt4  {supply/100*(floor(count/pow(2,4))-2*floor(count/pow(2,5)))}
rcnt4  cnt4  0 100
icnt5  0 cnt5  {supply/100*(floor(count/pow(2,5))-2*floor(count/pow(2,6)))}
rcnt5  cnt5  0 100
icnt6  0 cnt6  {supply/100*(floor(count/pow(2,6))-2*floor(count/pow(2,7)))}
rcnt6  cnt6  0 100
icnt7  0 cnt7  {supply/100*(floor(count/pow(2,7))-2*floor(count/pow(2,8)))}
rcnt7  cnt7  0 100
icnt8  0 cnt8  {supply/100*(floor(count/pow(2,8))-2*floor(count/pow(2,9)))}
rcnt8  cnt8  0 100
icnt9  0 cnt9  {supply/100*(floor(count/pow(2,9))-2*floor(count/pow(2,10)))}
rcnt9  cnt9  0 100
icnt10 0 cnt10 {supply/100*(floor(count/pow(2,10))-2*floor(count/pow(2,11)))}
rcnt10 cnt10 0 100
icnt11 0 cnt11 {supply/100*(floor(count/pow(2,11))-2*floor(count/pow(2,12)))}
rcnt11 cnt11 0 100
iscl0  0 scl0  {supply/100*(floor(scale/pow(2,0))-2*floor(scale/pow(2,1)))}
rscl0  scl0  0 100
iscl1  0 scl1  {supply/100*(floor(scale/pow(2,1))-2*floor(scale/pow(2,2)))}
rscl1  scl1  0 100
iscl2  0 scl2  {supply/100*(floor(scale/pow(2,2))-2*floor(scale/pow(2,3)))}
rscl2  scl2  0 100
iscl3  0 scl3  {supply/100*(floor(scale/pow(2,3))-2*floor(scale/pow(2,4)))}
rscl3  scl3  0 100

* ---------------------------------------------------------- settle clock
* CLK_SETTLE drives only the sequencer's RTL, so it enters as a digital
* clock from an oscillator. An analog source adds about 45 time points a
* period to the whole circuit, 50 CPU minutes for a 10,000-period window.
* The control input picks 100 kHz at 1 V and 1 kHz at 0 V.
iclks_ctl 0 clks_ctl pwl(0 1 1 1)
rclks_ctl clks_ctl 0 1
aclks clks_ctl clks_d settle_clock
.model settle_clock d_osc cntl_array=[0 1] freq_array=[1e3 1e5] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n

* ---------------------------------------------------------- sequencer
.model to_logic  adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={supply} out_undef=0 t_rise=50p t_fall=50p
.model sequencer d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/cosim/phekey_seq_cosim.vvp"]

abridge_in [rst_a start_a clk cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 scl3 scl2 scl1 scl0
+          q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+          [rst_d start_d clkr_d cnt11_d cnt10_d cnt9_d cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d scl3_d scl2_d scl1_d scl0_d
+          q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_logic

* control: RST_N START CLK_SETTLE CLK_READ SETTLE_COUNT[11:0] SETTLE_SCALE[3:0]
* sense:   Q[15:0]
* status:  READY SDO SDO_VALID DONE EN_ARRAY READ ROWPWR[15:0]
* rows:    ROW[15:0]
aseq [rst_d start_d clks_d clkr_d cnt11_d cnt10_d cnt9_d cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d scl3_d scl2_d scl1_d scl0_d
+     q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+    [ready_d sdo_d valid_d done_d en_d read_d rp15_d rp14_d rp13_d rp12_d rp11_d rp10_d rp9_d rp8_d rp7_d rp6_d rp5_d rp4_d rp3_d rp2_d rp1_d rp0_d
+     row15_d row14_d row13_d row12_d row11_d row10_d row9_d row8_d row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d] sequencer

abridge_out [ready_d sdo_d valid_d done_d en_d read_d rp0_d rp1_d rp2_d rp3_d rp4_d rp5_d rp6_d rp7_d rp8_d rp9_d rp10_d rp11_d rp12_d rp13_d rp14_d rp15_d row0_d row1_d row2_d row3_d row4_d row5_d row6_d row7_d row8_d row9_d row10_d row11_d row12_d row13_d row14_d row15_d]
+           [ready sdo valid done en_s read_s rp0_s rp1_s rp2_s rp3_s rp4_s rp5_s rp6_s rp7_s rp8_s rp9_s rp10_s rp11_s rp12_s rp13_s rp14_s rp15_s row0_s row1_s row2_s row3_s row4_s row5_s row6_s row7_s row8_s row9_s row10_s row11_s row12_s row13_s row14_s row15_s] to_analog


* Each bridge output sources 1 uA, so that its branch current never sits
* at zero, where it cannot converge to the 1e-20 A tolerance of the cells.
ib_ready    ready    0 1u
ib_sdo      sdo      0 1u
ib_valid    valid    0 1u
ib_done     done     0 1u
ib_en_s     en_s     0 1u
ib_read_s   read_s   0 1u
ib_rp0_s    rp0_s    0 1u
ib_rp1_s    rp1_s    0 1u
ib_rp2_s    rp2_s    0 1u
ib_rp3_s    rp3_s    0 1u
ib_rp4_s    rp4_s    0 1u
ib_rp5_s    rp5_s    0 1u
ib_rp6_s    rp6_s    0 1u
ib_rp7_s    rp7_s    0 1u
ib_rp8_s    rp8_s    0 1u
ib_rp9_s    rp9_s    0 1u
ib_rp10_s   rp10_s   0 1u
ib_rp11_s   rp11_s   0 1u
ib_rp12_s   rp12_s   0 1u
ib_rp13_s   rp13_s   0 1u
ib_rp14_s   rp14_s   0 1u
ib_rp15_s   rp15_s   0 1u
ib_row0_s   row0_s   0 1u
ib_row1_s   row1_s   0 1u
ib_row2_s   row2_s   0 1u
ib_row3_s   row3_s   0 1u
ib_row4_s   row4_s   0 1u
ib_row5_s   row5_s   0 1u
ib_row6_s   row6_s   0 1u
ib_row7_s   row7_s   0 1u
ib_row8_s   row8_s   0 1u
ib_row9_s   row9_s   0 1u
ib_row10_s  row10_s  0 1u
ib_row11_s  row11_s  0 1u
ib_row12_s  row12_s  0 1u
ib_row13_s  row13_s  0 1u
ib_row14_s  row14_s  0 1u
ib_row15_s  row15_s  0 1u

* ---------------------------------------------------------- kit buffers
xbuf_en   en_s   0 0 vddd_sup vddd_sup en   sky130_fd_sc_hd__buf_2
xbuf_read read_s 0 0 vddd_sup vddd_sup read sky130_fd_sc_hd__buf_2
xbuf_rp0   rp0_s  0 0 vddd_sup vddd_sup rowpwr0 sky130_fd_sc_hd__buf_2
xbuf_rp1   rp1_s  0 0 vddd_sup vddd_sup rowpwr1 sky130_fd_sc_hd__buf_2
xbuf_rp2   rp2_s  0 0 vddd_sup vddd_sup rowpwr2 sky130_fd_sc_hd__buf_2
xbuf_rp3   rp3_s  0 0 vddd_sup vddd_sup rowpwr3 sky130_fd_sc_hd__buf_2
xbuf_rp4   rp4_s  0 0 vddd_sup vddd_sup rowpwr4 sky130_fd_sc_hd__buf_2
xbuf_rp5   rp5_s  0 0 vddd_sup vddd_sup rowpwr5 sky130_fd_sc_hd__buf_2
xbuf_rp6   rp6_s  0 0 vddd_sup vddd_sup rowpwr6 sky130_fd_sc_hd__buf_2
xbuf_rp7   rp7_s  0 0 vddd_sup vddd_sup rowpwr7 sky130_fd_sc_hd__buf_2
xbuf_rp8   rp8_s  0 0 vddd_sup vddd_sup rowpwr8 sky130_fd_sc_hd__buf_2
xbuf_rp9   rp9_s  0 0 vddd_sup vddd_sup rowpwr9 sky130_fd_sc_hd__buf_2
xbuf_rp10  rp10_s  0 0 vddd_sup vddd_sup rowpwr10 sky130_fd_sc_hd__buf_2
xbuf_rp11  rp11_s  0 0 vddd_sup vddd_sup rowpwr11 sky130_fd_sc_hd__buf_2
xbuf_rp12  rp12_s  0 0 vddd_sup vddd_sup rowpwr12 sky130_fd_sc_hd__buf_2
xbuf_rp13  rp13_s  0 0 vddd_sup vddd_sup rowpwr13 sky130_fd_sc_hd__buf_2
xbuf_rp14  rp14_s  0 0 vddd_sup vddd_sup rowpwr14 sky130_fd_sc_hd__buf_2
xbuf_rp15  rp15_s  0 0 vddd_sup vddd_sup rowpwr15 sky130_fd_sc_hd__buf_2
xbuf_row0  row0_s 0 0 vddd_sup vddd_sup row0    sky130_fd_sc_hd__buf_2
xbuf_row1  row1_s 0 0 vddd_sup vddd_sup row1    sky130_fd_sc_hd__buf_2
xbuf_row2  row2_s 0 0 vddd_sup vddd_sup row2    sky130_fd_sc_hd__buf_2
xbuf_row3  row3_s 0 0 vddd_sup vddd_sup row3    sky130_fd_sc_hd__buf_2
xbuf_row4  row4_s 0 0 vddd_sup vddd_sup row4    sky130_fd_sc_hd__buf_2
xbuf_row5  row5_s 0 0 vddd_sup vddd_sup row5    sky130_fd_sc_hd__buf_2
xbuf_row6  row6_s 0 0 vddd_sup vddd_sup row6    sky130_fd_sc_hd__buf_2
xbuf_row7  row7_s 0 0 vddd_sup vddd_sup row7    sky130_fd_sc_hd__buf_2
xbuf_row8  row8_s 0 0 vddd_sup vddd_sup row8    sky130_fd_sc_hd__buf_2
xbuf_row9  row9_s 0 0 vddd_sup vddd_sup row9    sky130_fd_sc_hd__buf_2
xbuf_row10 row10_s 0 0 vddd_sup vddd_sup row10    sky130_fd_sc_hd__buf_2
xbuf_row11 row11_s 0 0 vddd_sup vddd_sup row11    sky130_fd_sc_hd__buf_2
xbuf_row12 row12_s 0 0 vddd_sup vddd_sup row12    sky130_fd_sc_hd__buf_2
xbuf_row13 row13_s 0 0 vddd_sup vddd_sup row13    sky130_fd_sc_hd__buf_2
xbuf_row14 row14_s 0 0 vddd_sup vddd_sup row14    sky130_fd_sc_hd__buf_2
xbuf_row15 row15_s 0 0 vddd_sup vddd_sup row15    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------- reference
iref  0 vref {supply/2/1k}
rref  vref 0 1k
cref  vref 0 1p

* ---------------------------------------------------------- array
xdrv vdda_sup 0 en clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ vdda pchb sae
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddr0 vddr1 vddr2 vddr3 vddr4 vddr5 vddr6 vddr7 vddr8 vddr9 vddr10 vddr11 vddr12 vddr13 vddr14 vddr15
+ array_drivers

* the column under test, column 0
xcol vddc_sup vdda
+ vddrc0 vddrc1 vddrc2 vddrc3 vddrc4 vddrc5 vddrc6 vddrc7 vddrc8 vddrc9 vddrc10 vddrc11 vddrc12 vddrc13 vddrc14 vddrc15
+ 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb sae vref q0 column

* 1 ohm in each row supply of the column under test, so that its own
* share of the row supply's energy can be told from the shared part
rvddrc0   vddr0   vddrc0   1
rvddrc1   vddr1   vddrc1   1
rvddrc2   vddr2   vddrc2   1
rvddrc3   vddr3   vddrc3   1
rvddrc4   vddr4   vddrc4   1
rvddrc5   vddr5   vddrc5   1
rvddrc6   vddr6   vddrc6   1
rvddrc7   vddr7   vddrc7   1
rvddrc8   vddr8   vddrc8   1
rvddrc9   vddr9   vddrc9   1
rvddrc10  vddr10  vddrc10  1
rvddrc11  vddr11  vddrc11  1
rvddrc12  vddr12  vddrc12  1
rvddrc13  vddr13  vddrc13  1
rvddrc14  vddr14  vddrc14  1
rvddrc15  vddr15  vddrc15  1

* ---------------------------------------------------------- other columns
* Columns 1 to 15 stand as the gates that they hang on the shared lines,
* as kit devices fifteen wide: the amplifiers' clocked and VREF gates on
* SAE and VREF, the precharge gates on PCHB, pass-gate gates on each WL,
* inverters on each VDDR (half with a low input, half with a high one)
* and leakers on VDDA. Their amplifiers and bitlines are not simulated,
* so Q[15:1] rest low.
xsatl   tl   sae  0 0 sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
xsapl   vddl_sup sae vddl_sup vddl_sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=60
xsainl  nl   vref tl 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15
xsanl   nl   vddl_sup vddl_sup vddl_sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xprel   vddl_sup pchb vddl_sup vddl_sup sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15
rq1   q1   0 10k
rq2   q2   0 10k
rq3   q3   0 10k
rq4   q4   0 10k
rq5   q5   0 10k
rq6   q6   0 10k
rq7   q7   0 10k
rq8   q8   0 10k
rq9   q9   0 10k
rq10  q10  0 10k
rq11  q11  0 10k
rq12  q12  0 10k
rq13  q13  0 10k
rq14  q14  0 10k
rq15  q15  0 10k
xpgl0   0 wl0   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl1   0 wl1   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl2   0 wl2   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl3   0 wl3   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl4   0 wl4   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl5   0 wl5   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl6   0 wl6   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl7   0 wl7   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl8   0 wl8   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl9   0 wl9   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl10  0 wl10  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl11  0 wl11  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl12  0 wl12  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl13  0 wl13  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl14  0 wl14  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xpgl15  0 wl15  0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xipl0   yl0   0 vddr0   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl0   yl0   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph0   yh0   vddl_sup vddr0   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh0   yh0   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl1   yl1   0 vddr1   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl1   yl1   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph1   yh1   vddl_sup vddr1   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh1   yh1   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl2   yl2   0 vddr2   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl2   yl2   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph2   yh2   vddl_sup vddr2   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh2   yh2   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl3   yl3   0 vddr3   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl3   yl3   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph3   yh3   vddl_sup vddr3   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh3   yh3   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl4   yl4   0 vddr4   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl4   yl4   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph4   yh4   vddl_sup vddr4   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh4   yh4   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl5   yl5   0 vddr5   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl5   yl5   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph5   yh5   vddl_sup vddr5   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh5   yh5   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl6   yl6   0 vddr6   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl6   yl6   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph6   yh6   vddl_sup vddr6   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh6   yh6   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl7   yl7   0 vddr7   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl7   yl7   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph7   yh7   vddl_sup vddr7   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh7   yh7   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl8   yl8   0 vddr8   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl8   yl8   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph8   yh8   vddl_sup vddr8   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh8   yh8   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl9   yl9   0 vddr9   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl9   yl9   0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph9   yh9   vddl_sup vddr9   vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh9   yh9   vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl10  yl10  0 vddr10  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl10  yl10  0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph10  yh10  vddl_sup vddr10  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh10  yh10  vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl11  yl11  0 vddr11  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl11  yl11  0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph11  yh11  vddl_sup vddr11  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh11  yh11  vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl12  yl12  0 vddr12  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl12  yl12  0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph12  yh12  vddl_sup vddr12  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh12  yh12  vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl13  yl13  0 vddr13  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl13  yl13  0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph13  yh13  vddl_sup vddr13  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh13  yh13  vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl14  yl14  0 vddr14  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl14  yl14  0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph14  yh14  vddl_sup vddr14  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh14  yh14  vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xipl15  yl15  0 vddr15  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xinl15  yl15  0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xiph15  yh15  vddl_sup vddr15  vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xinh15  yh15  vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xleakl  vdda 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=240

* ---------------------------------------------------------- reference fixture
* After the last bit a conductance of 1 S holds VDDA at VDD, so that the
* cells relax to the equilibrium that their bits are judged against.
* The deck sets the time by altering iforce; before it the fixture is off.
iforce 0 force pwl(0 0 1 0)
rforce force 0 1
bforce vdda_sup vdda i = v(force) * (v(vdda_sup) - v(vdda))

* digital outputs seen by the host
cready ready 0 10f
csdo   sdo   0 10f
cvalid valid 0 10f
cdone  done  0 10f
