* ------------------------------------------------------------------ *
* whole_circuit.spice  array, drivers and sequencer for whole runs    *
* ------------------------------------------------------------------ *

* Written by benches/make_whole_circuit.py. The decks that include this
* set supply, tstart and period and drive the window, clock and fixture
* sources from their control sections.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/puc_cell.spice
.include $ROOT/design/ref_cell.spice
.include $ROOT/design/precharge.spice
.include $ROOT/design/sense_amp.spice
.include $ROOT/design/column.spice
.include $ROOT/design/array_enable.spice
.include $ROOT/design/read_power.spice
.include $ROOT/design/read_ctrl.spice
.include $ROOT/design/row_driver.spice
.include $ROOT/design/array.spice

* ---------------------------------------------------------- supplies
* Norton supplies of 0.1 ohm, so that no source branch current has to
* converge to the cells' 1e-20 A tolerance. Each one's current is its
* source's less its resistor's. The drivers take theirs through a 0 V
* source, whose current, the gated leakage at the least, never falls to
* fA as the columns' does.
idd_drivers 0 vdrv_src {supply/0.1}
rdd_drivers vdrv_src 0 0.1
vamm_drivers vdrv_src vdrv_sup 0
idd_column  0 vddc_sup {supply/0.1}
rdd_column  vddc_sup 0 0.1
idd_loads   0 vddl_sup {supply/0.1}
rdd_loads   vddl_sup 0 0.1
idd_digital 0 vddd_sup {supply/0.1}
rdd_digital vddd_sup 0 0.1
idd_fixture 0 vddf_sup {supply/0.1}
rdd_fixture vddf_sup 0 0.1

* mid-supply for the hold fixture
ihalf 0 vhalf {supply/2/100}
rhalf vhalf 0 100

* ---------------------------------------------------------- stimulus
* Controls are Norton sources (current into 100 ohm). START is a single
* 20 ns pulse: a repeating pulse source restarted the window every second.
irst    0 rst_a   pwl(0 0 1u 0 1.001u {supply/100})
rrst    rst_a   0 100
istart  0 start_a pwl(0 0 {tstart} 0 {tstart+0.1n} {supply/100} {tstart+20n} {supply/100} {tstart+20.1n} 0)
rstart  start_a 0 100
* CLK_READ, started after READY by the deck
iclkr   0 clkr_s  pulse(0 {supply/100} 1 100p 100p 9.9n 20n 1)
rclkr   clkr_s  0 100
xclkbuf clkr_s 0 0 vddd_sup vddd_sup clk sky130_fd_sc_hd__clkbuf_8

* settle window pins, set by the deck
icnt0  0 cnt0 0
rcnt0  cnt0 0 100
icnt1  0 cnt1 0
rcnt1  cnt1 0 100
icnt2  0 cnt2 0
rcnt2  cnt2 0 100
icnt3  0 cnt3 0
rcnt3  cnt3 0 100
icnt4  0 cnt4 0
rcnt4  cnt4 0 100
icnt5  0 cnt5 0
rcnt5  cnt5 0 100
icnt6  0 cnt6 0
rcnt6  cnt6 0 100
icnt7  0 cnt7 0
rcnt7  cnt7 0 100
icnt8  0 cnt8 0
rcnt8  cnt8 0 100
icnt9  0 cnt9 0
rcnt9  cnt9 0 100
icnt10 0 cnt10 0
rcnt10 cnt10 0 100
icnt11 0 cnt11 0
rcnt11 cnt11 0 100
iscl0 0 scl0 0
rscl0 scl0 0 100
iscl1 0 scl1 0
rscl1 scl1 0 100
iscl2 0 scl2 0
rscl2 scl2 0 100
iscl3 0 scl3 0
rscl3 scl3 0 100

* step guards, breakpoint trains set by the deck
istep_start 0 step_start_a pulse(0 0 1 0.5 0.5 0 1 1)
rstep_start step_start_a 0 100
istep_read  0 step_read_a  pulse(0 0 1 0.5 0.5 0 1 1)
rstep_read  step_read_a  0 100

* ---------------------------------------------------------- settle clock
* CLK_SETTLE drives only the sequencer's RTL, so it is a digital ring:
* a NAND whose output feeds its own input toggles every half period while
* its enable is high, and rests high when it falls. Enable fast picks
* 100 kHz and enable slow 1 kHz.
iclks_fast 0 clks_fast_a pwl(0 0 1 0)
rclks_fast clks_fast_a 0 100
iclks_slow 0 clks_slow_a pwl(0 0 1 0)
rclks_slow clks_slow_a 0 100
aclks_en [clks_fast_a clks_slow_a] [clks_fast_en clks_slow_en] to_logic
aclks_fast [clks_fast_en clks_fast] clks_fast ring_fast
aclks_slow [clks_slow_en clks_slow] clks_slow ring_slow
aclks_pick [clks_fast clks_slow] clks_d settle_pick
.model ring_fast d_nand rise_delay=5u fall_delay=5u input_load=0
.model ring_slow d_nand rise_delay=0.5m fall_delay=0.5m input_load=0
* both rings rest high when stopped, so their AND is the clock
.model settle_pick d_and rise_delay=1n fall_delay=1n input_load=0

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
* status:  READY SDO SDO_VALID DONE EN_ARRAY EN_READ READ ROWPWRREF ROWPWR[15:0]
* rows:    ROWREF ROW[15:0]
aseq [rst_d start_d clks_d clkr_d cnt11_d cnt10_d cnt9_d cnt8_d cnt7_d cnt6_d cnt5_d cnt4_d cnt3_d cnt2_d cnt1_d cnt0_d scl3_d scl2_d scl1_d scl0_d
+     q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+    [ready_d sdo_d valid_d done_d en_d en_read_d read_d rowpwrref_d
+     rp15_d rp14_d rp13_d rp12_d rp11_d rp10_d rp9_d rp8_d rp7_d rp6_d rp5_d rp4_d rp3_d rp2_d rp1_d rp0_d
+     rowref_d row15_d row14_d row13_d row12_d row11_d row10_d row9_d row8_d row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d] sequencer

abridge_out [ready_d sdo_d valid_d done_d en_d en_read_d read_d rowpwrref_d rp0_d rp1_d rp2_d rp3_d rp4_d rp5_d rp6_d rp7_d rp8_d rp9_d rp10_d rp11_d rp12_d rp13_d rp14_d rp15_d rowref_d row0_d row1_d row2_d row3_d row4_d row5_d row6_d row7_d row8_d row9_d row10_d row11_d row12_d row13_d row14_d row15_d]
+           [ready sdo valid done en_s en_read_s read_s rowpwrref_s rowpwr0_s rowpwr1_s rowpwr2_s rowpwr3_s rowpwr4_s rowpwr5_s rowpwr6_s rowpwr7_s rowpwr8_s rowpwr9_s rowpwr10_s rowpwr11_s rowpwr12_s rowpwr13_s rowpwr14_s rowpwr15_s rowref_s row0_s row1_s row2_s row3_s row4_s row5_s row6_s row7_s row8_s row9_s row10_s row11_s row12_s row13_s row14_s row15_s] to_analog

* Each bridge output sources 1 uA, so that its branch current never sits
* at zero, where it cannot converge to the 1e-20 A tolerance of the cells.
ib_ready        ready        0 1u
ib_sdo          sdo          0 1u
ib_valid        valid        0 1u
ib_done         done         0 1u
ib_en_s         en_s         0 1u
ib_en_read_s    en_read_s    0 1u
ib_read_s       read_s       0 1u
ib_rowpwrref_s  rowpwrref_s  0 1u
ib_rowpwr0_s    rowpwr0_s    0 1u
ib_rowpwr1_s    rowpwr1_s    0 1u
ib_rowpwr2_s    rowpwr2_s    0 1u
ib_rowpwr3_s    rowpwr3_s    0 1u
ib_rowpwr4_s    rowpwr4_s    0 1u
ib_rowpwr5_s    rowpwr5_s    0 1u
ib_rowpwr6_s    rowpwr6_s    0 1u
ib_rowpwr7_s    rowpwr7_s    0 1u
ib_rowpwr8_s    rowpwr8_s    0 1u
ib_rowpwr9_s    rowpwr9_s    0 1u
ib_rowpwr10_s   rowpwr10_s   0 1u
ib_rowpwr11_s   rowpwr11_s   0 1u
ib_rowpwr12_s   rowpwr12_s   0 1u
ib_rowpwr13_s   rowpwr13_s   0 1u
ib_rowpwr14_s   rowpwr14_s   0 1u
ib_rowpwr15_s   rowpwr15_s   0 1u
ib_rowref_s     rowref_s     0 1u
ib_row0_s       row0_s       0 1u
ib_row1_s       row1_s       0 1u
ib_row2_s       row2_s       0 1u
ib_row3_s       row3_s       0 1u
ib_row4_s       row4_s       0 1u
ib_row5_s       row5_s       0 1u
ib_row6_s       row6_s       0 1u
ib_row7_s       row7_s       0 1u
ib_row8_s       row8_s       0 1u
ib_row9_s       row9_s       0 1u
ib_row10_s      row10_s      0 1u
ib_row11_s      row11_s      0 1u
ib_row12_s      row12_s      0 1u
ib_row13_s      row13_s      0 1u
ib_row14_s      row14_s      0 1u
ib_row15_s      row15_s      0 1u

* ---------------------------------------------------------- kit buffers
xbuf_en         en_s 0 0 vddd_sup vddd_sup en         sky130_fd_sc_hd__buf_2
xbuf_en_read    en_read_s 0 0 vddd_sup vddd_sup en_read    sky130_fd_sc_hd__buf_2
xbuf_read       read_s 0 0 vddd_sup vddd_sup read       sky130_fd_sc_hd__buf_2
xbuf_rowref     rowref_s 0 0 vddd_sup vddd_sup rowref     sky130_fd_sc_hd__buf_2
xbuf_rowpwrref  rowpwrref_s 0 0 vddd_sup vddd_sup rowpwrref  sky130_fd_sc_hd__buf_2
xbuf_rowpwr0    rowpwr0_s 0 0 vddd_sup vddd_sup rowpwr0    sky130_fd_sc_hd__buf_2
xbuf_rowpwr1    rowpwr1_s 0 0 vddd_sup vddd_sup rowpwr1    sky130_fd_sc_hd__buf_2
xbuf_rowpwr2    rowpwr2_s 0 0 vddd_sup vddd_sup rowpwr2    sky130_fd_sc_hd__buf_2
xbuf_rowpwr3    rowpwr3_s 0 0 vddd_sup vddd_sup rowpwr3    sky130_fd_sc_hd__buf_2
xbuf_rowpwr4    rowpwr4_s 0 0 vddd_sup vddd_sup rowpwr4    sky130_fd_sc_hd__buf_2
xbuf_rowpwr5    rowpwr5_s 0 0 vddd_sup vddd_sup rowpwr5    sky130_fd_sc_hd__buf_2
xbuf_rowpwr6    rowpwr6_s 0 0 vddd_sup vddd_sup rowpwr6    sky130_fd_sc_hd__buf_2
xbuf_rowpwr7    rowpwr7_s 0 0 vddd_sup vddd_sup rowpwr7    sky130_fd_sc_hd__buf_2
xbuf_rowpwr8    rowpwr8_s 0 0 vddd_sup vddd_sup rowpwr8    sky130_fd_sc_hd__buf_2
xbuf_rowpwr9    rowpwr9_s 0 0 vddd_sup vddd_sup rowpwr9    sky130_fd_sc_hd__buf_2
xbuf_rowpwr10   rowpwr10_s 0 0 vddd_sup vddd_sup rowpwr10   sky130_fd_sc_hd__buf_2
xbuf_rowpwr11   rowpwr11_s 0 0 vddd_sup vddd_sup rowpwr11   sky130_fd_sc_hd__buf_2
xbuf_rowpwr12   rowpwr12_s 0 0 vddd_sup vddd_sup rowpwr12   sky130_fd_sc_hd__buf_2
xbuf_rowpwr13   rowpwr13_s 0 0 vddd_sup vddd_sup rowpwr13   sky130_fd_sc_hd__buf_2
xbuf_rowpwr14   rowpwr14_s 0 0 vddd_sup vddd_sup rowpwr14   sky130_fd_sc_hd__buf_2
xbuf_rowpwr15   rowpwr15_s 0 0 vddd_sup vddd_sup rowpwr15   sky130_fd_sc_hd__buf_2
xbuf_row0       row0_s 0 0 vddd_sup vddd_sup row0       sky130_fd_sc_hd__buf_2
xbuf_row1       row1_s 0 0 vddd_sup vddd_sup row1       sky130_fd_sc_hd__buf_2
xbuf_row2       row2_s 0 0 vddd_sup vddd_sup row2       sky130_fd_sc_hd__buf_2
xbuf_row3       row3_s 0 0 vddd_sup vddd_sup row3       sky130_fd_sc_hd__buf_2
xbuf_row4       row4_s 0 0 vddd_sup vddd_sup row4       sky130_fd_sc_hd__buf_2
xbuf_row5       row5_s 0 0 vddd_sup vddd_sup row5       sky130_fd_sc_hd__buf_2
xbuf_row6       row6_s 0 0 vddd_sup vddd_sup row6       sky130_fd_sc_hd__buf_2
xbuf_row7       row7_s 0 0 vddd_sup vddd_sup row7       sky130_fd_sc_hd__buf_2
xbuf_row8       row8_s 0 0 vddd_sup vddd_sup row8       sky130_fd_sc_hd__buf_2
xbuf_row9       row9_s 0 0 vddd_sup vddd_sup row9       sky130_fd_sc_hd__buf_2
xbuf_row10      row10_s 0 0 vddd_sup vddd_sup row10      sky130_fd_sc_hd__buf_2
xbuf_row11      row11_s 0 0 vddd_sup vddd_sup row11      sky130_fd_sc_hd__buf_2
xbuf_row12      row12_s 0 0 vddd_sup vddd_sup row12      sky130_fd_sc_hd__buf_2
xbuf_row13      row13_s 0 0 vddd_sup vddd_sup row13      sky130_fd_sc_hd__buf_2
xbuf_row14      row14_s 0 0 vddd_sup vddd_sup row14      sky130_fd_sc_hd__buf_2
xbuf_row15      row15_s 0 0 vddd_sup vddd_sup row15      sky130_fd_sc_hd__buf_2

* digital outputs seen by the host
cready ready 0 10f
csdo   sdo   0 10f
cvalid valid 0 10f
cdone  done  0 10f

* ---------------------------------------------------------- reference
* VREF through its source impedance
iref  0 vref_src {supply/2/1k}
rref  vref_src 0 1k
cref  vref_src 0 1p
vamm_ref vref_src vref 0

* ---------------------------------------------------------- drivers
xdrv vdrv_sup 0 en en_read clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ rowref rowpwrref
+ vdda vddp idle pch sae smp smpb wlpulse
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr
+ vddr0 vddr1 vddr2 vddr3 vddr4 vddr5 vddr6 vddr7 vddr8 vddr9 vddr10 vddr11 vddr12 vddr13 vddr14 vddr15 vddrf
+ array_drivers

* ---------------------------------------------------------- column under test
xcol vddc_sup vdda vddp idle
+ vddr0 vddr1 vddr2 vddr3 vddr4 vddr5 vddr6 vddr7 vddr8 vddr9 vddr10 vddr11 vddr12 vddr13 vddr14 vddr15 vddrf 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr pch sae smp smpb vref q0 column

* ---------------------------------------------------------- other columns
* Copies of the drawn devices that load the shared nets, 15 wide (m on
* kit devices: these loads carry no figure of their own). Each row's
* cells drive the 15 bitlines lumped in one node. Even rows hold their
* inputs at VSS, where the cells charge the bitlines hardest and the row
* supply droops most while the word line is open, odd rows at VDD/2,
* where the inverters draw their largest current. The replicas sample
* the real VREF, and the amplifiers stand as their enable inverters, so
* Q[15:1] rest low.
xinvp_0        yload0 0 vddr0 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_0        yload0 0 nload0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_0       nload0 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_0        blload wl0 yload0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_1        yload1 vhalf vddr1 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_1        yload1 vhalf nload1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_1       nload1 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_1        blload wl1 yload1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_2        yload2 0 vddr2 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_2        yload2 0 nload2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_2       nload2 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_2        blload wl2 yload2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_3        yload3 vhalf vddr3 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_3        yload3 vhalf nload3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_3       nload3 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_3        blload wl3 yload3 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_4        yload4 0 vddr4 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_4        yload4 0 nload4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_4       nload4 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_4        blload wl4 yload4 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_5        yload5 vhalf vddr5 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_5        yload5 vhalf nload5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_5       nload5 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_5        blload wl5 yload5 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_6        yload6 0 vddr6 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_6        yload6 0 nload6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_6       nload6 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_6        blload wl6 yload6 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_7        yload7 vhalf vddr7 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_7        yload7 vhalf nload7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_7       nload7 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_7        blload wl7 yload7 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_8        yload8 0 vddr8 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_8        yload8 0 nload8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_8       nload8 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_8        blload wl8 yload8 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_9        yload9 vhalf vddr9 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_9        yload9 vhalf nload9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_9       nload9 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_9        blload wl9 yload9 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_10       yload10 0 vddr10 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_10       yload10 0 nload10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_10      nload10 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_10       blload wl10 yload10 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_11       yload11 vhalf vddr11 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_11       yload11 vhalf nload11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_11      nload11 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_11       blload wl11 yload11 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_12       yload12 0 vddr12 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_12       yload12 0 nload12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_12      nload12 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_12       blload wl12 yload12 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_13       yload13 vhalf vddr13 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_13       yload13 vhalf nload13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_13      nload13 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_13       blload wl13 yload13 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_14       yload14 0 vddr14 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_14       yload14 0 nload14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_14      nload14 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_14       blload wl14 yload14 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_15       yload15 vhalf vddr15 vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_15       yload15 vhalf nload15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_15      nload15 vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_15       blload wl15 yload15 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp_ref      yrload xrload vddrf vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn_ref      yrload xrload nrload 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit_ref     nrload vddl_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass_ref      blrload wlr yrload 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmpn_ref      xrload smp vref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmpp_ref      xrload smpb vref vddl_sup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cxrload        xrload 0 286.5f
xpre_blload    blload pch 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cblload        blload 0 465f
xpre_blrload   blrload pch 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cblrload       blrload 0 465f
xsaebp_load    saebload sae vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsaebn_load    saebload sae 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
csaebload      saebload 0 180f
* the other 240 cells' upper leakers on VDDA, their middle nodes at VDD/2
xupper_load    vdda vhalf vhalf vhalf sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=240
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

rq1   q1 0 10k
rq2   q2 0 10k
rq3   q3 0 10k
rq4   q4 0 10k
rq5   q5 0 10k
rq6   q6 0 10k
rq7   q7 0 10k
rq8   q8 0 10k
rq9   q9 0 10k
rq10  q10 0 10k
rq11  q11 0 10k
rq12  q12 0 10k
rq13  q13 0 10k
rq14  q14 0 10k
rq15  q15 0 10k

* ---------------------------------------------------------- reference fixtures
* From the deck's hold time a conductance of 1 S holds VDDA at VDD from
* its own supply, before DONE can turn the array off. From the release
* time a conductance of 1 uS holds each X of the column under test at
* VDD/2, and when it falls the cells relax to the equilibrium that their
* bits are judged against.
ivdda_hold 0 vdda_hold pwl(0 0 1 0)
rvdda_hold vdda_hold 0 1
bvdda_hold vddf_sup vdda i = v(vdda_hold) * (v(vddf_sup) - v(vdda))
ix_hold 0 x_hold pwl(0 0 1 0)
rx_hold x_hold 0 1
bx_hold0  vhalf xcol.xcell0.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell0.x))
bx_hold1  vhalf xcol.xcell1.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell1.x))
bx_hold2  vhalf xcol.xcell2.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell2.x))
bx_hold3  vhalf xcol.xcell3.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell3.x))
bx_hold4  vhalf xcol.xcell4.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell4.x))
bx_hold5  vhalf xcol.xcell5.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell5.x))
bx_hold6  vhalf xcol.xcell6.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell6.x))
bx_hold7  vhalf xcol.xcell7.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell7.x))
bx_hold8  vhalf xcol.xcell8.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell8.x))
bx_hold9  vhalf xcol.xcell9.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell9.x))
bx_hold10 vhalf xcol.xcell10.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell10.x))
bx_hold11 vhalf xcol.xcell11.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell11.x))
bx_hold12 vhalf xcol.xcell12.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell12.x))
bx_hold13 vhalf xcol.xcell13.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell13.x))
bx_hold14 vhalf xcol.xcell14.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell14.x))
bx_hold15 vhalf xcol.xcell15.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell15.x))
