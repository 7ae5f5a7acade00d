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
* The simulator's ground is VDD/2, with the rails at +-VDD/2 and every
* other source on VSS. The leakers' internal drain, source and body nodes
* sit beside X behind 0.005 to 0.05 S, and near 0.8 V their rounding puts
* about 6e-18 A of noise into X, the I0 of a cell 1 mV from balance at
* 0 C. Near 0 V the same rounding stays below 1e-20 A.
idd   0     vdd   {supply/0.2}
rdd   vdd   0     0.1
iss   0     vss   {-supply/2}
rss   vss   0     1
rddr  vddr  vss   1
rwl   wl    vss   1
rbl   bl    vss   1

* enable through 100 ohm with a 1 ns edge
ien   vss   en    pwl(0 0 1 0)
ren   en    vss   100

xenable vdd vss en vdda array_enable

* ---------------------------------------------------------- sample
* start hold: v(hctl) siemens from every X to the node 'start'
istart vss start pwl(0 0 1 0)
rstart start vss 1
ihctl  0 hctl pwl(0 0 1 0)
rhctl  hctl 0 1

.include $ROOT/benches/cells256.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt
let vref_level = vector(1)
let relaxed = vector(256)
let target = vector(256)
let injected = vector(256)
let held = vector(256)
let cell_current = vector(256)

* only the nodes that the records read: the vector lookups of a full
* save made the records' loops slower than the transient
save vdd vss start hctl
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    save xg{$gs}.x{$cs}.x
    let c = c + 1
  end
  let g = g + 1
end

* the 27 C, 1.8 V reference first
compose temps values 27 0 0 0 85 85 85
compose volts values 1.8 1.62 1.8 1.98 1.62 1.8 1.98
let own_temp = $temp
let own_volt = @idd[dc] * 0.2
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
  let supply_drive = vnow / 0.2
  let ground_drive = -half
  alter idd dc = $&supply_drive
  alter iss dc = $&ground_drive

* The product's own start. The free array has no operating point at
* 0 C, so every X is held at VDD/2 through 1 nS for it, about 1e5 times
* the cell's own output conductance. From 1 us the enable is low and
* every X is held at VSS, as its leakers leave it while VDDA is down.
* The hold is released at 9 us, enable returns at 10 us and the cells
* relax for at least ten relaxation times of the slowest process at
* that temperature.
* Near its equilibrium a nominal cell relaxes with 3.1 s at ss and 3.8 s
* at fs at 0 C, 0.51 s at fs at 27 C and 12 ms at fs at 85 C. A shorter
* relaxation left balanced cells a few mV short of their side. Steps of
* more than 1/800 of the relaxation ran ten times slower at 0 C and left
* a balanced cell up to 3 mV from its equilibrium. With X near 0 V the
* relative part of the node tolerance vanishes, so the transient runs
* with vntol = 0.1 mV, about the tolerance that it had near 0.9 V.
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
  option vntol=1e-4
  tran 1m $&trelax 0 $&tmax
  let vref_level[0] = (v(vdd)[length(time)-1] + v(vss)[length(time)-1]) / 2
  let i = 0
  let g = 0
  while g < 16
    let c = 0
    while c < 16
      set gs = "$&g"
      set cs = "$&c"
      let relaxed[i] = v(xg{$gs}.x{$cs}.x)[length(time)-1]
      let xrel = relaxed[i] - vref_level
      echo "relaxed $&k $gs $cs $&xrel" >> records.txt
      let i = i + 1
      let c = c + 1
    end
    let g = g + 1
  end
  destroy all

* I0 and the equilibrium solved from the relaxed state. Each X is held
* through 1 nS to a target of its own, set by a current of 1 nS times the
* target beside the hold to 'start' (VDD/2). The balance of the held node
* gives the cell's own current there. Pass 0 holds every X at VDD/2 for
* I0, pass 1 at its relaxed level, pass 2 1 mV above that for the slope,
* and pass 3 at the Newton step. A cell that relaxed within 50 mV of
* VDD/2 settles at a second step from pass 3, whose length is printed as
* the solve's residue. The others keep their relaxed level: away from
* 0 V the rounding noise described under supplies returns and swamps the slope
* of a cell near a rail, whose side is not in doubt.
  alter @ien[pwl] = [ 0 $&drive 1 $&drive ]
  alter @istart[pwl] = [ 0 $&half 1 $&half ]
  alter @ihctl[pwl] = [ 0 1e-9 1 1e-9 ]
  option vntol=1e-6
  let pass = 0
  while pass < 4
    if pass = 0
      let target = 0 * relaxed
    end
    if pass = 1
      let target = relaxed
    end
    if pass = 2
      let target = relaxed + 1e-3
    end
    let i = 0
    let g = 0
    while g < 16
      let c = 0
      while c < 16
        set gs = "$&g"
        set cs = "$&c"
        if pass = 3
          let target[i] = x_relaxed[i]
          if abs(relaxed[i] - vref_level) < 0.05
            let target[i] = x_relaxed[i] + current_relaxed[i] / slope[i]
          end
        end
        let injected[i] = 1e-9 * target[i]
        let inject = injected[i]
        alter in{$gs}_{$cs} dc = inject
        let i = i + 1
        let c = c + 1
      end
      let g = g + 1
    end
    op
    let i = 0
    let g = 0
    while g < 16
      let c = 0
      while c < 16
        set gs = "$&g"
        set cs = "$&c"
        let held[i] = v(xg{$gs}.x{$cs}.x)
        let cell_current[i] = v(hctl) * (v(xg{$gs}.x{$cs}.x) - v(start)) - injected[i]
        if pass = 0
          let drop = v(xg{$gs}.x{$cs}.x) - v(start)
          echo "hold $&k $gs $cs $&drop" >> records.txt
        end
        let i = i + 1
        let c = c + 1
      end
      let g = g + 1
    end
    destroy all
    if pass = 1
      let x_relaxed = held
      let current_relaxed = cell_current
    end
    if pass = 2
      let slope = (current_relaxed - cell_current) / (held - x_relaxed)
    end
    let pass = pass + 1
  end
  let i = 0
  let g = 0
  while g < 16
    let c = 0
    while c < 16
      set gs = "$&g"
      set cs = "$&c"
      let xset = relaxed[i] - vref_level
      if abs(xset) < 0.05
        let gcell = slope[i]
        let step = cell_current[i] / slope[i]
        let xset = held[i] + step - vref_level
        echo "solve $&k $gs $cs $&gcell $&step" >> records.txt
      end
      echo "settled $&k $gs $cs $&xset" >> records.txt
      alter in{$gs}_{$cs} dc = 0
      let i = i + 1
      let c = c + 1
    end
    let g = g + 1
  end
  let k = k + 1
end
echo "points = 7" >> records.txt
echo "own_points = $&owned" >> records.txt
rusage time
.endc
.end
