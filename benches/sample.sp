* sample: 256-cell sample, sign of I0 and settled bits over temperature and supply

* ------------------------------------------------------------------ *
* sample.sp  sign, flips and ones of a settled 256-cell sample        *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4 method=gear klu
.param supply={vdd}

* ---------------------------------------------------------- supplies
* The circuit is loaded once: reloading 256 cells with their mismatch
* takes about a minute, so every point alters its sources instead.
* Norton sources throughout (a current into a resistor): a voltage
* source whose branch current sits near zero cannot converge to the
* 1e-20 A tolerance that the cells need.
idd   0     vdd   {supply/0.1}
rdd   vdd   0     0.1
rss   vss   0     1
rddr  vddr  0     1
rwl   wl    0     1
rbl   bl    0     1

* enable through 100 ohm with a 1 ns edge
ien   0     en    pwl(0 0 1 0)
ren   en    0     100

xenable vdd vss en vdda array_enable

* ---------------------------------------------------------- sample
* start hold: v(hctl) siemens from every X to the node 'start'
istart 0 start pwl(0 0 1 0)
rstart start 0 1
ihctl  0 hctl pwl(0 0 1 0)
rhctl  hctl 0 1

.include $ROOT/benches/cells256.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* the 27 C, 1.8 V reference first
compose temps values 27 0 0 0 85 85 85
compose volts values 1.8 1.62 1.8 1.98 1.62 1.8 1.98
let own_temp = $temp
let own_volt = @idd[dc] * 0.1
let owned = 0

let k = 0
while k < 7
  let tnow = temps[k]
  let vnow = volts[k]
  set tk = "$&tnow"
  set vk = "$&vnow"
  let own = 0
  if abs(tnow - own_temp) < 0.5
    if abs(vnow - own_volt) < 0.005
      let own = 1
      let owned = owned + 1
    end
  end
  echo "point $&k $tk $vk $&own" >> records.txt
  set temp = $tk
  let half = vnow / 2
  let drive = vnow / 100
  let supply_drive = vnow / 0.1
  alter idd dc = $&supply_drive

* The product's own start. In the operating point every X is held at
* VDD/2 through 1 nS, so that X - VDD/2 is I0 / 1 nS (0.2 uV to 0.5 mV);
* 1 nS is about 1e5 times the cell's own output conductance, so X stays
* within 1 mV of VDD/2. From 1 us the enable is low and every X is held
* at VSS, as its leakers leave it while VDDA is down; the hold is
* released at 9 us, enable returns at 10 us and the cells relax for at
* least ten relaxation times of the slowest process at that temperature.
* Near its equilibrium a nominal cell relaxes with 3.1 s at ss and 3.8 s
* at fs at 0 C, 0.51 s at fs at 27 C and 12 ms at fs at 85 C. A shorter
* relaxation left balanced cells a few mV short of their side. Steps of
* more than 1/800 of the relaxation ran ten times slower at 0 C and left
* a balanced cell up to 3 mV from its equilibrium.
  let trelax = 5
  if tnow < 10
    let trelax = 40
  end
  if tnow > 50
    let trelax = 0.3
  end
  let tmax = trelax / 800
  alter @ien[pwl] = [ 0 $&drive 1e-6 $&drive 1.001e-6 0 10e-6 0 10.001e-6 $&drive ]
  alter @istart[pwl] = [ 0 $&half 1e-6 $&half 1.001e-6 0 ]
  alter @ihctl[pwl] = [ 0 1e-9 1e-6 1e-9 1.001e-6 1e-6 9e-6 1e-6 9.001e-6 0 ]
  tran 1m $&trelax 0 $&tmax
  let vref_level = v(vdd)[length(time)-1] / 2
  let g = 0
  while g < 16
    let c = 0
    while c < 16
      set gs = "$&g"
      set cs = "$&c"
      let drop = v(xg{$gs}.x{$cs}.x)[0] - v(start)[0]
      let xset = v(xg{$gs}.x{$cs}.x)[length(time)-1] - vref_level + half
      echo "hold $&k $gs $cs $&drop" >> records.txt
      echo "settled $&k $gs $cs $&xset" >> records.txt
      let c = c + 1
    end
    let g = g + 1
  end
  destroy all
  let k = k + 1
end
echo "points = 7" >> records.txt
echo "own_points = $&owned" >> records.txt
rusage time
.endc
.end
