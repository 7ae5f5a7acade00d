# ------------------------------------------------------------------ #
# characterise.py  block simulations that feed the model             #
# ------------------------------------------------------------------ #

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import phekey_post  # noqa: E402

GROUPS = 16
CELLS = 16
SAMPLE = GROUPS * CELLS

# the sample bench's seven points, the 27 C, 1.8 V reading first
TEMPERATURES = (27, 0, 0, 0, 85, 85, 85)
SUPPLIES = (1.8, 1.62, 1.8, 1.98, 1.62, 1.8, 1.98)

SLOPE_VOLTS = 0.1
RAIL_SIEMENS = 1e-8
AC_SIEMENS = 1e-9
RAIL_VNTOL = 1e-10
AC_HERTZ = 1e5
NOISE_CELLS = 4
NOISE_LOW_HZ = 1e-3
NOISE_HIGH_HZ = 1e5
NOISE_FLAT_HZ = 100.0

# Lines that void a run although ngspice exits 0
FAILURE = re.compile(
    r"^\s*error|transient op started|timestep too small|simulation\(s\) aborted"
    r"|could not find a valid modelname|gmin stepping failed|source stepping failed"
    r"|no such vector|is not a vector|undefined",
    re.IGNORECASE | re.MULTILINE,
)

# the settle bench's own measures that may fail, which its records mark
SETTLE_MEASURES = re.compile(r"^Error: measure\s+(tlast|tband)\s", re.IGNORECASE)

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class CharacterisationError(Exception):
    pass


def hold_siemens(temp):
    """A hold a few times stiffer than a tt cell's own conductance at the
    temperature. A weaker one left the operating point at 0 C to the
    transient fallback."""
    return {0: 1e-12, 27: 1e-12, 85: 2e-11}[temp]


def nodes():
    return [f"xg{group}.x{cell}.x" for group in range(GROUPS) for cell in range(CELLS)]


# ---------------------------------------------------------------- environment

class Run:
    """One corner and sample, as signoff hands it to the command."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
            self.corner = environ["SIGNOFF_CORNER"]
            self.supply = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise CharacterisationError(f"{missing.args[0]} is not set") from None
        except ValueError as error:
            raise CharacterisationError(f"unreadable corner setting: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise CharacterisationError(f"{path} is missing")
        self.seed = environ.get("SIGNOFF_SEED", "")

    def own_point(self):
        """Index of the point that is the corner's own temperature and supply."""
        for index, (temp, supply) in enumerate(zip(TEMPERATURES, SUPPLIES)):
            if abs(temp - self.temp) < 0.5 and abs(supply - self.supply) < 0.005:
                return index
        raise CharacterisationError(f"{self.temp} C, {self.supply} V is none of the seven points")

    def deck(self, title, body):
        return "\n".join([f"* {title}", f".include {self.header}", f".include {self.netlist}", body, ""])

    def simulate(self, name, text):
        """Run one deck in its own folder; any sign of a failed run raises."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        if result.returncode != 0:
            raise CharacterisationError(f"{name}: ngspice exit code {result.returncode}, see {folder}/ngspice.log")
        checked = "\n".join(line for line in log.splitlines() if not SETTLE_MEASURES.match(line))
        found = FAILURE.search(checked)
        if found:
            raise CharacterisationError(f"{name}: ngspice reported '{found.group(0).strip()}', see {folder}/ngspice.log")
        return folder, log


# ---------------------------------------------------------------- output files

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"missing simulator output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CharacterisationError(f"no data rows in {path}")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise CharacterisationError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"not a finite number in {path}")
    return names, data


def columns(path, wanted):
    names, data = read_table(path)
    result = []
    for name in wanted:
        key = name.lower()
        if key not in names:
            raise CharacterisationError(f"{path} lacks {name}")
        result.append(data[:, names.index(key)])
    return result


# ---------------------------------------------------------------- cell sample

def settle_parts():
    """The settle bench's circuit and its control body, to run its 256
    cells with the same instances and the same mismatch draws."""
    text = (ROOT / "benches" / "settle.sp").read_text()
    lines = text.splitlines()
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise CharacterisationError("benches/settle.sp has not exactly one control block")
    start, stop = lines.index(".control"), lines.index(".endc")
    circuit = []
    for line in lines[1:start]:
        # the cell's own copy: the command supplies the cells itself
        if line.lower().startswith(".include") and "build/layout/" in line:
            continue
        circuit.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(circuit), "\n".join(lines[start + 1:stop])


def sample_control(own_temp, own_supply, with_start, after_settle):
    """Held sweeps and C_X of the 256 cells at the seven points, then the
    product's start with VDD long up at the corner's own point."""
    xs = nodes()
    sweep_vectors = "v(start) " + " ".join(f"v({node})" for node in xs)
    ac_vectors = " ".join(f"mag(v({node}))" for node in xs)
    lines = []
    if after_settle:
        # After the settle bench's long transient the held sweeps ended with
        # every X at VDD. A reset clears the solver's state and keeps the
        # sample's mismatch draws.
        lines.append("reset")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "* the loop's vectors live in the constant plot, which destroy keeps",
        "setplot const",
        f"compose temps values {' '.join(str(t) for t in TEMPERATURES)}",
        f"compose volts values {' '.join(str(v) for v in SUPPLIES)}",
        f"compose holds values {' '.join(f'{hold_siemens(t):g}' for t in TEMPERATURES)}",
        "let k = 0",
        "while k < 7",
        "  let tnow = temps[k]",
        "  let vnow = volts[k]",
        "  let gnow = holds[k]",
        "  set tk = \"$&tnow\"",
        "  set kk = \"$&k\"",
        "  set temp = $tk",
        "  let supply_drive = vnow / 0.1",
        "  alter idd dc = $&supply_drive",
        "  let drive = vnow / 100",
        "  alter @ien[pwl] = [ 0 $&drive 1 $&drive ]",
        "  let half = vnow / 2",
        "",
        "* Near VDD/2 the hold is only a few times stiffer than the cell, so",
        "* that its drop, which gives the cell's current, is large against the",
        "* tolerance on X (about 0.1 mV there).",
        "  alter @ihctl[pwl] = [ 0 $&gnow 1 $&gnow ]",
        f"  let low = half - {SLOPE_VOLTS:g}",
        f"  let high = half + {SLOPE_VOLTS * 1.5:g}",
        f"  dc istart $&low $&high {SLOPE_VOLTS:g}",
        f"  wrdata slope_{{$kk}}.txt {sweep_vectors}",
        "  destroy all",
        "",
        "* At VSS the hold is stiff and X sits within a mV of the rail, where",
        "* only the node tolerance limits the drop.",
        f"  alter @ihctl[pwl] = [ 0 {RAIL_SIEMENS:g} 1 {RAIL_SIEMENS:g} ]",
        f"  option vntol={RAIL_VNTOL:g}",
        "  dc istart 0 1e-6 1",
        f"  wrdata rail_{{$kk}}.txt {sweep_vectors}",
        "  destroy all",
        "  option vntol=1e-6",
        "",
        "* C_X at VDD/2 from the hold's AC division into it",
        f"  alter @ihctl[pwl] = [ 0 {AC_SIEMENS:g} 1 {AC_SIEMENS:g} ]",
        "  alter istart dc = $&half",
        "  alter @istart[acmag] = 1",
        f"  ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
        f"  wrdata ac_{{$kk}}.txt {ac_vectors}",
        "  destroy all",
        "  alter @istart[acmag] = 0",
        "  alter istart dc = 0",
        "  echo \"point $kk $tk $&vnow\" >> points.txt",
        "  let k = k + 1",
        "end",
    ]
    if with_start:
        # the settle bench's start: VDDA at VSS and X held at VSS, enable at
        # 10 us, X read 30 us later
        lines += [
            f"set temp = {own_temp:g}",
            f"alter idd dc = {own_supply / 0.1:g}",
            f"alter @ien[pwl] = [ 0 0 10e-6 0 10.001e-6 {own_supply / 100:g} ]",
            "alter @ihctl[pwl] = [ 0 1e-6 9e-6 1e-6 9.001e-6 0 ]",
            "alter istart dc = 0",
            "tran 1u 40u 0 0.5u",
            f"wrdata start.txt {' '.join(f'v({node})' for node in xs)}",
        ]
    lines.append("rusage time")
    return "\n".join(lines)


def sample_deck(run, with_settle):
    circuit, settle_control = settle_parts()
    body = [circuit, ".control"]
    if with_settle:
        body.append(settle_control)
    body.append(sample_control(run.temp, run.supply, with_settle, with_settle))
    body += [".endc", ".end"]
    return run.deck("model: the settle bench's 256 cells held, swept and started", "\n".join(body))


def held_currents(path, targets, siemens):
    """Held nodes and the cells' own currents into X, one row a target."""
    names, data = read_table(path)
    if "v(start)" not in names:
        raise CharacterisationError(f"{path} lacks v(start)")
    start = data[:, names.index("v(start)")]
    if len(start) != len(targets) or np.max(np.abs(start - np.array(targets))) > 1e-3:
        raise CharacterisationError(f"{path} holds X at {list(start)}, expected {list(targets)}")
    currents, held = [], []
    for node in nodes():
        key = f"v({node})"
        if key not in names:
            raise CharacterisationError(f"{path} lacks {key}")
        x = data[:, names.index(key)]
        # the cell's own current into X balances the hold's
        currents.append(siemens * (x - start))
        held.append(x)
    return np.array(held), np.array(currents)


def line_at(x, y, where):
    """Value and slope of the least-squares line through each row's points."""
    mean_x = x.mean(axis=1, keepdims=True)
    mean_y = y.mean(axis=1, keepdims=True)
    slope = np.sum((x - mean_x) * (y - mean_y), axis=1) / np.sum((x - mean_x) ** 2, axis=1)
    return mean_y[:, 0] + slope * (where - mean_x[:, 0]), slope


def cell_point(folder, point, supply):
    """I0 and g of every cell at VDD/2, and its current with X at VSS."""
    half = supply / 2
    held, around = held_currents(Path(folder) / f"slope_{point}.txt",
                                 [half - SLOPE_VOLTS, half, half + SLOPE_VOLTS],
                                 hold_siemens(TEMPERATURES[point]))
    if np.any(np.ptp(held, axis=1) < 0.05 * SLOPE_VOLTS):
        raise CharacterisationError(f"slope_{point}.txt: a held node barely moves with its target")
    i0, slope = line_at(held, around, half)
    low, rail = held_currents(Path(folder) / f"rail_{point}.txt", [0.0], RAIL_SIEMENS)
    if np.any(np.abs(low) > 0.01):
        raise CharacterisationError(f"rail_{point}.txt: a node held at VSS sits above 10 mV")
    return {"i0": i0, "g": -slope, "rail_low": rail[:, 0]}


def cell_capacitance(folder, point):
    """C_X from |v(x)| = G / |G + j w C| of the AC hold, the cell's own
    conductance being a millionth of G."""
    names, data = read_table(Path(folder) / f"ac_{point}.txt")
    values = []
    for node in nodes():
        key = f"mag(v({node}))"
        if key not in names:
            raise CharacterisationError(f"ac_{point}.txt lacks {key}")
        magnitude = data[0, names.index(key)]
        if not 0 < magnitude < 1:
            raise CharacterisationError(f"ac_{point}.txt: |v({node})| = {magnitude}")
        values.append(AC_SIEMENS * math.sqrt(1 / magnitude ** 2 - 1) / (2 * math.pi * AC_HERTZ))
    return np.array(values)


def start_levels(folder):
    names, data = read_table(Path(folder) / "start.txt")
    if data[-1, 0] < 39e-6:
        raise CharacterisationError("the start transient ended before 40 us")
    return np.array([data[-1, names.index(f"v({node})")] for node in nodes()])


# ---------------------------------------------------------------- noise

def noise_deck(run):
    """The leakers' current noise with X held at VDD/2 by a noiseless
    conductance. Without KLU, which breaks .noise."""
    lines = [
        ".option gmin=1e-19 abstol=1e-19 reltol=1e-4",
        "idd  0 vdd 18",
        "rdd  vdd 0 0.1",
        "idda 0 vdda 18",
        "rdda vdda 0 0.1",
        "imid 0 mid 0.9",
        "rmid mid 0 1",
        "* input reference of the noise analysis, apart from the circuit",
        "iref 0 ref dc 0 ac 1",
        "rref ref 0 1",
    ]
    for cell in range(NOISE_CELLS):
        lines.append(f"xc{cell} vdd vdda 0 0 0 0 puc_cell")
        # behavioural sources make no noise, so the hold adds none to X
        lines.append(f"bh{cell} mid xc{cell}.x i = {AC_SIEMENS:g} * (v(mid) - v(xc{cell}.x))")
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"compose temps values {' '.join(str(t) for t in TEMPERATURES)}",
        f"compose volts values {' '.join(str(v) for v in SUPPLIES)}",
        "let k = 0",
        "while k < 7",
        "  let tnow = temps[k]",
        "  let vnow = volts[k]",
        "  set tk = \"$&tnow\"",
        "  set kk = \"$&k\"",
        "  set temp = $tk",
        "  let drive = vnow / 0.1",
        "  let half = vnow / 2",
        "  alter idd dc = $&drive",
        "  alter idda dc = $&drive",
        "  alter imid dc = $&half",
    ]
    for cell in range(NOISE_CELLS):
        control += [
            f"  noise v(xc{cell}.x) iref dec 5 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
            "  setplot noise1",
            f"  wrdata noise_{{$kk}}_{cell}.txt onoise_spectrum",
            "  destroy all",
        ]
    control += ["  let k = k + 1", "end", "rusage time", ".endc", ".end"]
    return run.deck("model: current noise of the cell's leakers from .noise", "\n".join(lines + control))


def current_noise(folder, point):
    """Spectral density of the current noise into X (A^2/Hz) at each
    frequency below the hold's corner, for each noise cell."""
    spectra = []
    frequency = None
    for cell in range(NOISE_CELLS):
        names, data = read_table(Path(folder) / f"noise_{point}_{cell}.txt")
        if "onoise_spectrum" not in names:
            raise CharacterisationError(f"noise_{point}_{cell}.txt lacks onoise_spectrum")
        frequency = data[:, 0]
        voltage = data[:, names.index("onoise_spectrum")]
        spectra.append((voltage * AC_SIEMENS) ** 2)
    keep = frequency <= NOISE_FLAT_HZ
    if keep.sum() < 5:
        raise CharacterisationError("too few noise points below the hold's corner")
    return frequency[keep], np.mean(np.array(spectra)[:, keep], axis=0)


# ---------------------------------------------------------------- settle records

def settle_band_median(folder):
    """The settle bench's own figures from the records of its control body."""
    path = Path(folder) / "records.txt"
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing")
    try:
        return phekey_post.settle_figures(path.read_text())
    except phekey_post.RecordError as error:
        raise CharacterisationError(f"settle records: {error}") from None


# ---------------------------------------------------------------- read path

sys.path.insert(0, str(ROOT / "sizing"))

import readpath  # noqa: E402

READ_PAIRS = 4
READ_PERIOD_NS = 30.0
READ_STEP_VOLTS = 0.02
DUMMY_GATES = 15
SENTINEL = -999.0


def read_deck(run, point):
    """Pairs of a cell and a replica, each on its own bitline pair with a
    column's loads, precharges and amplifier, read twice: the cell held at
    VREF and then at VREF + 20 mV, and let go 2 ns before its row is
    powered, so that it takes the kick as XR does."""
    temp, supply = TEMPERATURES[point], SUPPLIES[point]
    ns = 1e-9
    half = supply / 2
    smp, smpb, rows, pch, word, sae, hold, target = [], [], [], [], [], [], [], []
    for cycle in range(2):
        o = cycle * READ_PERIOD_NS
        smp += readpath.pulse(supply, 0, (o + readpath.T_SMP) * ns, (o + readpath.T_END) * ns)[cycle and 1:]
        smpb += readpath.pulse(0, supply, (o + readpath.T_SMP) * ns, (o + readpath.T_END) * ns)[cycle and 1:]
        rows += readpath.pulse(0, supply, (o + readpath.T_ROWPWR) * ns, (o + readpath.T_END + 2) * ns, 0.2 * ns)[cycle and 1:]
        pch += readpath.pulse(supply, 0, (o + readpath.T_OPEN) * ns, (o + readpath.T_END) * ns)[cycle and 1:]
        word += readpath.pulse(0, supply, (o + readpath.T_OPEN) * ns, (o + readpath.T_CLOSE) * ns)[cycle and 1:]
        sae += readpath.pulse(0, supply, (o + readpath.T_SAE) * ns, (o + readpath.T_END) * ns)[cycle and 1:]
        hold += readpath.pulse(1, 0, (o + readpath.T_ROWPWR - 2) * ns, (o + readpath.T_END + 1) * ns)[cycle and 1:]
        level = half + cycle * READ_STEP_VOLTS
        if cycle:
            target += [((o + 0.1) * ns, target[-1][1]), ((o + 0.2) * ns, level)]
        else:
            target.append((0, level))
    lines = [".option gmin=1e-19 abstol=1e-19 reltol=1e-4"]
    lines += readpath.norton("vdd", "vdd", supply, 0.1)
    lines += readpath.norton("vref", "vref", half, 1e3) + ["cvref vref 0 1p"]
    lines += readpath.norton("smp", "smp", smp, 100.0)
    lines += readpath.norton("smpb", "smpb", smpb, 100.0)
    lines += readpath.norton("vddr", "vddr", rows, 50.0)
    lines += readpath.norton("vddrf", "vddrf", rows, 50.0)
    lines += readpath.norton("pch", "pch", pch, 100.0)
    lines += readpath.norton("wl", "wl", word, 100.0)
    lines += readpath.norton("wlr", "wlr", word, 100.0)
    lines += readpath.norton("sae", "sae", sae, 100.0)
    lines += readpath.norton("hctl", "hctl", hold, 1.0)
    lines += readpath.norton("target", "xt", target, 1.0)
    for pair in range(READ_PAIRS):
        bl, blr = f"bl{pair}", f"blr{pair}"
        lines += [
            f"xcell{pair} vdd vdd vddr 0 wl {bl} puc_cell",
            f"xref{pair} vdd vdd vddrf 0 wlr smp smpb vref {blr} ref_cell",
            f"bhold{pair} xt xcell{pair}.x i = 1e-3 * v(hctl) * (v(xt) - v(xcell{pair}.x))",
            f"xpreb{pair} 0 {bl} pch precharge",
            f"xprer{pair} 0 {blr} pch precharge",
            f"xsense{pair} vdd 0 0 sae {bl} {blr} q{pair} sense_amp",
            f"cbl{pair} {bl} 0 19f",
            f"cblr{pair} {blr} 0 19f",
            f"cpair{pair} {bl} {blr} 5f",
        ]
        # the pass gates of the unselected rows on BL, and their dummies on BLR
        for line in (bl, blr):
            for gate in range(DUMMY_GATES):
                lines += [f"xd{line}_{gate} {line} 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                          "+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1"]
    stop = 2 * READ_PERIOD_NS
    lines.append(f".tran 20p {stop:g}n")
    names = []
    measures = [f"set temp = {temp:g}", "run"]
    for cycle in range(2):
        o = cycle * READ_PERIOD_NS
        measures.append(f"meas tran fire{cycle} when v(sae)={half:g} rise=1 td={o:g}n")
        for pair in range(READ_PAIRS):
            for name, node in (("bl", f"bl{pair}"), ("blr", f"blr{pair}")):
                measures.append(f"meas tran {name}{cycle}_{pair} find v({node}) at=fire{cycle}")
                names.append(f"{name}{cycle}_{pair}")
            measures.append(f"meas tran q{cycle}_{pair} find v(q{pair}) at={o + readpath.T_END - 0.5:g}n")
            names.append(f"q{cycle}_{pair}")
    for pair in range(READ_PAIRS):
        for name, node in (("x", f"xcell{pair}.x"), ("xr", f"xref{pair}.xr")):
            measures.append(f"meas tran {name}held_{pair} find v({node}) at={readpath.T_ROWPWR - 0.5:g}n")
            measures.append(f"meas tran {name}open_{pair} find v({node}) at={readpath.T_OPEN - 0.05:g}n")
            names += [f"{name}held_{pair}", f"{name}open_{pair}"]
        measures.append(f"meas tran inject_{pair} find v(xref{pair}.xr) at={readpath.T_SMP + 3:g}n")
        names.append(f"inject_{pair}")
    measures.append("meas tran vref_level find v(vref) at=8n")
    names.append("vref_level")
    body = "\n".join([".control", readpath.figures_block(names), *measures,
                      readpath.write_figures(names), "rusage time", ".endc", ".end"])
    return run.deck(f"model: read offsets of cell and replica pairs at {temp:g} C, {supply:g} V",
                    "\n".join(lines) + "\n" + body)


def read_offsets(folder, supply):
    """Each pair's read threshold against VREF, referred to X, and its gain."""
    text = (Path(folder) / "figures.txt").read_text()
    names = [f"{kind}{cycle}_{pair}" for kind in ("bl", "blr", "q") for cycle in range(2)
             for pair in range(READ_PAIRS)]
    names += [f"{kind}_{pair}" for kind in ("xheld", "xopen", "xrheld", "xropen", "inject")
              for pair in range(READ_PAIRS)]
    try:
        values = readpath.figures(text, names + ["vref_level"])
    except readpath.measure.MeasureError as error:
        raise CharacterisationError(f"read figures: {error}") from None
    offsets, gains, kicks, injections = [], [], [], []
    for pair in range(READ_PAIRS):
        at_vref = values[f"bl0_{pair}"] - values[f"blr0_{pair}"]
        above = values[f"bl1_{pair}"] - values[f"blr1_{pair}"]
        gain = (at_vref - above) / READ_STEP_VOLTS
        if not gain > 0:
            raise CharacterisationError(f"pair {pair}: BL does not fall against BLR as X rises (gain {gain:.3g})")
        # BL - BLR = gain (threshold - X), so at X = VREF it gives the threshold
        offsets.append(at_vref / gain)
        gains.append(gain)
        kicks.append((values[f"xropen_{pair}"] - values[f"xrheld_{pair}"])
                     - (values[f"xopen_{pair}"] - values[f"xheld_{pair}"]))
        injections.append(values[f"inject_{pair}"] - values["vref_level"])
    return {"offset": np.array(offsets), "gain": np.array(gains), "kick": np.array(kicks),
            "inject": np.array(injections)}


# ---------------------------------------------------------------- amplifier offset

AMPLIFIERS = 4
OFFSET_SPAN_MV = 80.0
OFFSET_STEP_MV = 10.0
OFFSET_COMMON_V = 0.25
DECISION_NS = 10.0


def offset_steps():
    count = int(round(2 * OFFSET_SPAN_MV / OFFSET_STEP_MV)) + 1
    return [OFFSET_SPAN_MV - OFFSET_STEP_MV * k for k in range(count)]


def offset_deck(run):
    """Amplifiers with their mismatch, INP stepped down from INN + 80 mV
    one step a decision, at the corner's own point."""
    supply = run.supply
    ns = 1e-9
    steps = offset_steps()
    sae, inp = [(0, 0)], [(0, OFFSET_COMMON_V + steps[0] / 1000)]
    for k, step in enumerate(steps):
        start = (k * DECISION_NS + 4) * ns
        sae += [(start, 0), (start + 0.1 * ns, supply), (start + 5 * ns, supply), (start + 5.1 * ns, 0)]
        if k:
            change = (k * DECISION_NS + 1) * ns
            inp += [(change, OFFSET_COMMON_V + steps[k - 1] / 1000), (change + 0.1 * ns, OFFSET_COMMON_V + step / 1000)]
    lines = [".option gmin=1e-19 abstol=1e-19 reltol=1e-4"]
    lines += readpath.norton("vdd", "vdd", supply, 0.1)
    lines += readpath.norton("sae", "sae", sae, 100.0)
    lines += readpath.norton("inp", "inp", inp, 100.0)
    lines += readpath.norton("inn", "inn", OFFSET_COMMON_V, 100.0)
    for amp in range(AMPLIFIERS):
        lines += [f"xamp{amp} vdd 0 0 sae inp inn q{amp} sense_amp", f"cq{amp} q{amp} 0 5f"]
    lines.append(f".tran 20p {len(steps) * DECISION_NS + 2:g}n")
    names = [f"flip{amp}" for amp in range(AMPLIFIERS)] + [f"first{amp}" for amp in range(AMPLIFIERS)]
    measures = ["run", readpath.figures_block(names)]
    measures += [f"meas tran flip{amp} when v(q{amp})={supply / 2:g} rise=1 td={DECISION_NS + 9:g}n"
                 for amp in range(AMPLIFIERS)]
    measures += [f"meas tran first{amp} find v(q{amp}) at={DECISION_NS:g}n" for amp in range(AMPLIFIERS)]
    body = "\n".join([".control", *measures, readpath.write_figures(names), "rusage time", ".endc", ".end"])
    return run.deck("model: sense amplifier offsets by a falling staircase", "\n".join(lines) + "\n" + body)


def amplifier_offsets(folder, supply):
    """Offset of each amplifier (V): Q = 1 where INP < INN + offset."""
    text = (Path(folder) / "figures.txt").read_text()
    names = [f"flip{amp}" for amp in range(AMPLIFIERS)] + [f"first{amp}" for amp in range(AMPLIFIERS)]
    try:
        values = readpath.figures(text, names, allow_sentinel=[f"flip{amp}" for amp in range(AMPLIFIERS)])
    except readpath.measure.MeasureError as error:
        raise CharacterisationError(f"offset figures: {error}") from None
    steps = offset_steps()
    offsets = []
    for amp in range(AMPLIFIERS):
        flip, first = values[f"flip{amp}"], values[f"first{amp}"]
        if first > supply / 2:
            raise CharacterisationError(f"amplifier {amp}: Q was 1 at the first decision, offset beyond the span")
        if flip == SENTINEL:
            raise CharacterisationError(f"amplifier {amp}: Q never rose, offset beyond the span")
        k = int(np.floor((flip * 1e9 - 4.0) / DECISION_NS))
        if k < 1 or k >= len(steps):
            raise CharacterisationError(f"amplifier {amp}: flip at {flip:g} s lies outside the staircase")
        offsets.append(-(steps[k] + steps[k - 1]) / 2 / 1000)
    return np.array(offsets)
