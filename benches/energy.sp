* energy: array, precharge and amplifiers from enable to the last bit

* ------------------------------------------------------------------ *
* energy.sp  energy per bit of the whole circuit at typical           *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-3
.param supply={vdd}

* ---------------------------------------------------------- settle window
* 11,600 periods of 100 kHz: 116 ms, the typical 95 % settle time of the
* settle bench (112 and 121 ms in its two samples at tt)
.param period=10u
.param count=725
.param scale=4
.param tstart=20u
.param tread={tstart + (count*pow(2,scale) + 6)*period}

.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

let supply_level = @idd_array[dc] * 0.1
let tread = 20e-6 + (725 * 2^4 * 1.02 + 20) * 10e-6
let tstop = tread + 6.5e-6
* the settle clock's oscillator skips periods on longer time steps
let tmax = 5e-6
let drive = supply_level / 100
* the read clock starts after READY and stops after the word, as in the
* whole bench
alter @iclkr[pulse] = [ 0 $&drive $&tread 100p 100p 9.9n 20n 300 ]
echo "supply_v = $&supply_level" >> records.txt
let window = 725 * 2^4 * 10e-6
echo "window_s = $&window" >> records.txt

save v(en) v(done) v(vdda_sup) v(vddc_sup)
+ v(vddr0) v(vddr1) v(vddr2) v(vddr3) v(vddr4) v(vddr5) v(vddr6) v(vddr7)
+ v(vddr8) v(vddr9) v(vddr10) v(vddr11) v(vddr12) v(vddr13) v(vddr14) v(vddr15)
+ v(vddrc0) v(vddrc1) v(vddrc2) v(vddrc3) v(vddrc4) v(vddrc5) v(vddrc6) v(vddrc7)
+ v(vddrc8) v(vddrc9) v(vddrc10) v(vddrc11) v(vddrc12) v(vddrc13) v(vddrc14) v(vddrc15)
tran 1n $&tstop 0 $&tmax
rusage time

* from enable to the last bit
let half = supply_level / 2
let tenable = -1
let tdone = -1
meas tran tenable when v(en)=half rise=1
meas tran tdone when v(done)=half rise=1
echo "enable_s = $&tenable" >> records.txt
echo "done_s = $&tdone" >> records.txt

* Norton supplies: each current is its source less its 0.1 ohm resistor's
let source_array = @idd_array[dc]
let source_column = @idd_column[dc]
let power_array = v(vdda_sup) * (source_array - v(vdda_sup) / 0.1)
let power_column = v(vddc_sup) * (source_column - v(vddc_sup) / 0.1)
let power_rows = v(vddrc0) * (v(vddr0) - v(vddrc0))
let r = 1
while r < 16
  set rs = "$&r"
  let power_rows = power_rows + v(vddrc{$rs}) * (v(vddr{$rs}) - v(vddrc{$rs}))
  let r = r + 1
end
let energy_array = -1
let energy_column = -1
let energy_rows = -1
meas tran energy_array integ power_array from=$&tenable to=$&tdone
meas tran energy_column integ power_column from=$&tenable to=$&tdone
meas tran energy_rows integ power_rows from=$&tenable to=$&tdone
echo "energy_shared_j = $&energy_array" >> records.txt
echo "energy_column_j = $&energy_column" >> records.txt
echo "energy_column_rows_j = $&energy_rows" >> records.txt
.endc
.end
