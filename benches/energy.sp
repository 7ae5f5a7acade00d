* energy: the whole circuit at typical from enable to the last bit

* ------------------------------------------------------------------ *
* energy.sp  energy per bit and gated leakage of the whole circuit    *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-3
.param supply={vdd}
.param tstart=20u

.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* ---------------------------------------------------------- window
* 320 periods of 100 kHz: 3.2 ms, the typical 95 % settle time of the
* settle bench at tt (2.52 and 3.16 ms in its two samples)
let supply_level = @idd_digital[dc] * 0.1
let drive = supply_level / 100
let period = 10e-6
let count = 320
let window = count * period
let tstart = 20e-6
let tread = tstart + window + 8 * period
let pad = 2e-6
let tclock = tread + pad
let tstop = tread + 6e-6 + pad

let k = 0
while k < 12
  set ks = "$&k"
  let level = (floor(count / 2^k) - 2 * floor(count / 2^(k + 1))) * drive
  alter icnt{$ks} dc = $&level
  let k = k + 1
end

* ---------------------------------------------------------- clocks
* The settle clock starts after the operating point, where its ring would
* have no delay, and stops when CLK_READ starts. d_cosim takes its edges
* only at analog time points, so the steps stay within a quarter period.
alter @iclks_fast[pwl] = [ 0 0 1e-6 0 1.001e-6 $&drive $&tread $&drive $&tclock 0 ]
alter @iclkr[pulse] = [ 0 $&drive $&tread 100p 100p 9.9n 20n 300 ]

echo "supply_v = $&supply_level" >> records.txt
echo "window_s = $&window" >> records.txt

save v(en) v(en_read) v(done) v(vdrv_sup) v(vddc_sup) v(vddl_sup) i(vamm_drivers) i(vamm_ref)
tran 1n $&tstop 0 2.5u
rusage time

* ---------------------------------------------------------- run
let half = supply_level / 2
let tenable = -1
let tdone = -1
let tawake = -1
meas tran tenable when v(en)=half rise=1
meas tran tdone when v(done)=half rise=1
meas tran tawake when v(en_read)=half rise=1
echo "enable_s = $&tenable" >> records.txt
echo "done_s = $&tdone" >> records.txt
echo "en_read_s = $&tawake" >> records.txt

* ---------------------------------------------------------- energy
* Norton supplies: each current is its source less its 0.1 ohm resistor's.
* The energies are the running integrals read at enable and at the last
* bit. A 'meas integ' over the same interval read -10.6 pJ where the
* trapezoidal sum of the same points is +181 pJ, because the window's
* long steps lie next to sub-ns steps of the read.
let power_drivers = v(vdrv_sup) * i(vamm_drivers)
let power_column = v(vddc_sup) * (@idd_column[dc] - v(vddc_sup) / 0.1)
let power_loads = v(vddl_sup) * (@idd_loads[dc] - v(vddl_sup) / 0.1)
let sum_drivers = integ(power_drivers)
let sum_column = integ(power_column)
let sum_loads = integ(power_loads)
let energy_drivers = -1
let energy_column = -1
let energy_loads = -1
foreach supply drivers column loads
  let from_start = -1
  let to_done = -1
  meas tran from_start find sum_$supply at=$&tenable
  meas tran to_done find sum_$supply at=$&tdone
  let energy_$supply = to_done - from_start
  if from_start < -0.5
    let energy_$supply = -1
  end
  if to_done < -0.5
    let energy_$supply = -1
  end
end
echo "energy_drivers_j = $&energy_drivers" >> records.txt
echo "energy_column_j = $&energy_column" >> records.txt
echo "energy_loads_j = $&energy_loads" >> records.txt

* ---------------------------------------------------------- currents
* Mean current of each supply and of VREF while the array settles (enable
* to EN_READ) and while it is read (EN_READ to DONE), from the same
* running integrals. Shared drivers are counted once, the columns' own
* supplies for the column under test and the 15 loads.
let settle_time = tawake - tenable
let read_time = tdone - tawake
foreach supply drivers column loads
  let at_enable = -1
  let at_wake = -1
  let at_done = -1
  meas tran at_enable find sum_$supply at=$&tenable
  meas tran at_wake find sum_$supply at=$&tawake
  meas tran at_done find sum_$supply at=$&tdone
  let settle_current_$supply = (at_wake - at_enable) / settle_time / supply_level
  let read_current_$supply = (at_done - at_wake) / read_time / supply_level
end
let settle_vref = -1
let read_vref = -1
meas tran settle_vref avg i(vamm_ref) from=$&tenable to=$&tawake
meas tran read_vref avg i(vamm_ref) from=$&tawake to=$&tdone
echo "settle_current_drivers_a = $&settle_current_drivers" >> records.txt
echo "settle_current_column_a = $&settle_current_column" >> records.txt
echo "settle_current_loads_a = $&settle_current_loads" >> records.txt
echo "settle_current_vref_a = $&settle_vref" >> records.txt
echo "read_current_drivers_a = $&read_current_drivers" >> records.txt
echo "read_current_column_a = $&read_current_column" >> records.txt
echo "read_current_loads_a = $&read_current_loads" >> records.txt
echo "read_current_vref_a = $&read_vref" >> records.txt
let settle_drivers_na = settle_current_drivers * 1e9
let settle_columns_na = (settle_current_column + settle_current_loads) * 1e9
let settle_vref_na = settle_vref * 1e9
let read_drivers_ua = read_current_drivers * 1e6
let read_columns_ua = (read_current_column + read_current_loads) * 1e6
let read_vref_ua = read_vref * 1e6
print settle_drivers_na settle_columns_na settle_vref_na read_drivers_ua read_columns_ua read_vref_ua

* ---------------------------------------------------------- gated leakage
* Before START the drivers draw only the gated periphery's leakage and the
* enable switch's, with EN_READ and EN_ARRAY low and the array at rest.
let leak_from = 2e-6
let leak_to = tstart - 2e-6
let gated_leak = -1
meas tran gated_leak avg i(vamm_drivers) from=$&leak_from to=$&leak_to
echo "gated_leak_a = $&gated_leak" >> records.txt
echo "leak_from_s = $&leak_from" >> records.txt
echo "leak_to_s = $&leak_to" >> records.txt
.endc
.end
