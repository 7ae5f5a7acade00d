* startup: 256 cells started at VSS and at VDD settle to the same bit

* ------------------------------------------------------------------ *
* startup.sp  start-up of the cell from either rail                   *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4 klu
.param supply={vdd}

* ---------------------------------------------------------- supplies
* Norton sources throughout (a current into a resistor): a voltage
* source whose branch current sits near zero cannot converge to the
* 1e-20 A tolerance that the cells need.
idd   0     vdd   {supply/0.1}
rdd   vdd   0     0.1
rss   vss   0     1
rddr  vddr  0     1
rwl   wl    0     1
rbl   bl    0     1
rdda  vdd   vdda  0.1

* ---------------------------------------------------------- sample
* Until 1 us a conductance of 1 uS holds every X at the start level,
* then it is released. The circuit is loaded once: reloading 256 cells
* with their mismatch takes about a minute.
istart 0 start 0
rstart start 0 1
ihctl  0 hctl pwl(0 1e-6 1u 1e-6 1.001u 0)
rhctl  hctl 0 1

.include $ROOT/benches/cells256.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt
* ten relaxation times of the slowest corner (ss, 0 C: about 2 s)
set tstop = 25

* the read threshold is VREF, mid-supply
let supply_level = @idd[dc] * 0.1
let half = supply_level / 2
echo "vref_v = $&half" >> records.txt
set supply_level = "$&supply_level"

* from VSS
alter istart dc = 0
tran 10m $tstop 0 100m
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    let xend = v(xg{$gs}.x{$cs}.x)[length(time)-1]
    echo "low $gs $cs $&xend" >> records.txt
    let c = c + 1
  end
  let g = g + 1
end

* from VDD
alter istart dc = $supply_level
tran 10m $tstop 0 100m
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    let xend = v(xg{$gs}.x{$cs}.x)[length(time)-1]
    echo "high $gs $cs $&xend" >> records.txt
    let c = c + 1
  end
  let g = g + 1
end
rusage time
.endc
.end
