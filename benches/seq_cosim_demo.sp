phekey sequencer in d_cosim: short window and one 256-bit readout
* ------------------------------------------------------------------ *
* seq_cosim_demo.sp  Sequencer in d_cosim behind kit buffers          *
* ------------------------------------------------------------------ *

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8
.option method=gear

* ------------------------------------------------------------------ *
* Supply and stimulus                                                *
* ------------------------------------------------------------------ *

vdd   vdd   0  {vdd}
vhi   tie_hi 0 {vdd}
vlo   tie_lo 0 0

* RST_N released at 1 us, START a 20 ns pulse at 20 us
vrst   rst_a    0  pwl(0 0 1u 0 1.0001u {vdd})
vstart start_a  0  pulse(0 {vdd} 20u 100p 100p 19.9n 1)

* CLK_SETTLE rises at 5, 15, 25 us and so on, so READY is expected at 65 us
vclks  clks_a   0  pulse(0 {vdd} 5u 1n 1n 5u 10u)

* CLK_READ started at READY, as the clock controller does
vclkr  clkr_a   0  pulse(0 {vdd} 66u 100p 100p 9.9n 20n)

* ------------------------------------------------------------------ *
* Bridges into the digital domain                                    *
* ------------------------------------------------------------------ *

.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

abridge_in [rst_a start_a clks_a clkr_a tie_hi tie_lo]
+          [rst_d start_d clks_d clkr_d hi_d lo_d] to_logic

* ------------------------------------------------------------------ *
* Sequencer                                                          *
* ------------------------------------------------------------------ *

* The compiled design is found relative to the run folder, which is
* the project's root (build/cosim/phekey_seq_cosim.vvp).
.model sequencer d_cosim simulation="ivlng" delay=1p
+ sim_args=["build/cosim/phekey_seq_cosim.vvp"]

* control: RST_N START CLK_SETTLE CLK_READ SETTLE_COUNT[11:0]=2 SETTLE_SCALE[3:0]=0
* sense:   Q[15:0], Q[c] = 1 for odd c
* status:  READY SDO SDO_VALID DONE EN_ARRAY READ ROWPWR[15:0]
* rows:    ROW[15:0]
aseq [rst_d start_d clks_d clkr_d
+     lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d hi_d lo_d
+     lo_d lo_d lo_d lo_d
+     hi_d lo_d hi_d lo_d hi_d lo_d hi_d lo_d hi_d lo_d hi_d lo_d hi_d lo_d hi_d lo_d]
+    [ready_d sdo_d valid_d done_d en_d read_d
+     rp15_d rp14_d rp13_d rp12_d rp11_d rp10_d rp9_d rp8_d
+     rp7_d rp6_d rp5_d rp4_d rp3_d rp2_d rp1_d rp0_d
+     row15_d row14_d row13_d row12_d row11_d row10_d row9_d row8_d
+     row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d] sequencer

* ------------------------------------------------------------------ *
* Bridges out, kit buffers towards the analog blocks                 *
* ------------------------------------------------------------------ *

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

abridge_out [ready_d sdo_d valid_d done_d en_d read_d rp0_d rp1_d row0_d row1_d]
+           [ready_a sdo_a valid_a done_a en_a read_a rp0_a rp1_a row0_a row1_a] to_analog

xbuf_en   en_a   0 0 vdd vdd en_array  sky130_fd_sc_hd__buf_2
xbuf_read read_a 0 0 vdd vdd read      sky130_fd_sc_hd__buf_2
xbuf_rp0  rp0_a  0 0 vdd vdd rowpwr0   sky130_fd_sc_hd__buf_2
xbuf_rp1  rp1_a  0 0 vdd vdd rowpwr1   sky130_fd_sc_hd__buf_2
xbuf_row0 row0_a 0 0 vdd vdd row0      sky130_fd_sc_hd__buf_2
xbuf_row1 row1_a 0 0 vdd vdd row1      sky130_fd_sc_hd__buf_2

* 10 fF stands in for each analog block's input
cen    en_array 0 10f
cread  read     0 10f
crp0   rowpwr0  0 10f
crp1   rowpwr1  0 10f
crow0  row0     0 10f
crow1  row1     0 10f

* ------------------------------------------------------------------ *
* Run and serial word                                                *
* ------------------------------------------------------------------ *

.control
set num_threads=1
save v(clkr_a) v(sdo_a) v(valid_a) v(ready_a) v(done_a) v(en_array) v(read) v(rowpwr0) v(row0) v(row1)
tran 1n 73u 0 2n

meas tran t_ready when v(ready_a)=0.9 rise=1
meas tran t_done  when v(done_a)=0.9 rise=1
meas tran t_valid when v(valid_a)=0.9 rise=1
meas tran t_enable when v(en_array)=0.9 rise=1

* row 0 and 1 controls behind the buffers, in ns after the first CLK_READ edge
meas tran t_rowpwr0_on  when v(rowpwr0)=0.9 rise=1
meas tran t_row0_on     when v(row0)=0.9 rise=1
meas tran t_read_on     when v(read)=0.9 rise=1
meas tran t_row0_off    when v(row0)=0.9 fall=1
meas tran t_read_off    when v(read)=0.9 fall=1
meas tran t_rowpwr0_off when v(rowpwr0)=0.9 fall=1
meas tran t_row1_on     when v(row1)=0.9 rise=1
let rowpwr0_on_ns  = (t_rowpwr0_on - 66u) / 1n
let row0_on_ns     = (t_row0_on - 66u) / 1n
let read_on_ns     = (t_read_on - 66u) / 1n
let row0_off_ns    = (t_row0_off - 66u) / 1n
let read_off_ns    = (t_read_off - 66u) / 1n
let rowpwr0_off_ns = (t_rowpwr0_off - 66u) / 1n
let row1_on_ns     = (t_row1_on - 66u) / 1n
print rowpwr0_on_ns row0_on_ns read_on_ns row0_off_ns read_off_ns rowpwr0_off_ns row1_on_ns

* SDO is sampled in the middle of each bit while SDO_VALID is high, on
* a uniform 1 ns grid so that no measure runs per bit
let t_first_bit = t_valid + 10n
let ready_us = t_ready * 1e6
let readout_cycles = (t_done - 66u) / 20n
print ready_us readout_cycles
set first_bit = $&t_first_bit
linearize sdo_a valid_a
let grid = time[1] - time[0]
let points = length(time)
set word = ""
set one = 1
set zero = 0
let bits = 0
let ones = 0
let k = 0
while k < 300
  let index = floor(($first_bit + k * 20n - time[0]) / grid + 0.5)
  if index >= points
    break
  end
  if valid_a[index] < 0.9
    break
  end
  if sdo_a[index] > 0.9
    set word = "$word$one"
    let ones = ones + 1
  else
    set word = "$word$zero"
  end
  let bits = bits + 1
  let k = k + 1
end

echo seq_word = $word
print bits ones
if bits <> 256
  echo ERROR: the readout did not give 256 bits
end
rusage time
rusage trantime
.endc

.end
