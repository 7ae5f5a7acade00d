#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# sweep.py  Run every sizing sweep and write the CSV tables          #
# ------------------------------------------------------------------ #

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import delay
import dibl
import gmid
import inverter
import island
import leakage
import measure
import mismatch
import spice

PROJECT_ROOT = Path(__file__).resolve().parent.parent
OUTPUT_DIR = PROJECT_ROOT / "build" / "sizing"

# Build order matters: mismatch reads the tt eta that dibl leaves in the context
TABLES = (
    ("leakage", leakage),
    ("dibl", dibl),
    ("mismatch", mismatch),
    ("island_diode", island),
    ("gmid", gmid),
    ("delay", delay),
    ("inverter_threshold", inverter),
)


def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_table(path, header, rows):
    if not rows:
        raise ValueError(f"{path.name} has no rows")
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path.name}: row of {len(row)} fields against {len(header)} columns")
    partial = path.with_suffix(".csv.partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([[format_value(value) for value in row] for row in rows])
    partial.replace(path)


def run_all(jobs, run_root):
    """Run every job two at a time; return results and per-job errors."""
    with ThreadPoolExecutor(max_workers=spice.MAX_PARALLEL) as pool:
        futures = {job.name: pool.submit(spice.run_job, job, run_root) for job in jobs}
    results, errors = {}, {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except spice.SimulationError as exc:
            errors[name] = str(exc)
    return results, errors


def summary(context, tables):
    lines = []
    length = context.get("chosen_length_um")
    if length is not None and "leakage" in tables:
        _, rows = tables["leakage"]
        for corner, temp in (("tt", 27), ("ss", 0), ("ff", 85)):
            for row in rows:
                if row[0] == corner and row[1] == temp and row[2] == 0.42 and row[3] == length:
                    lines.append(f"leakage W=0.42 L={length} {corner} {temp} C: {row[5]:.3g} A")
    if "mismatch" in tables:
        _, rows = tables["mismatch"]
        for row in rows:
            mark = "  <- least" if row[-1] else ""
            lines.append(f"L={row[3]} um: sigma_delta {1e3 * row[6]:.2f} mV, eta {1e3 * row[9]:.2f} mV/V, "
                         f"2*eta/sigma_delta {row[10]:.3f} /V{mark}")
    if length is not None and "eta_tt" in context:
        n, eta, v_a = context["eta_tt"][(0.42, length)]
        lines.append(f"at L={length} um, tt 27 C: n {n:.3f}, eta {eta:.4f}, V_A {v_a:.3f} V")
    if "island_diode" in tables and length is not None:
        _, rows = tables["island_diode"]
        for row in rows:
            if row[0] == "tt" and row[1] == 85 and row[2] == length:
                lines.append(f"island diode tt 85 C: {row[3]:.3g} A, drain junction {row[4]:.3g} A/um2, "
                             f"leakage {row[5]:.3g} A, balancing delta ad {row[7]:.4f} um2")
    if "inverter_best" in context:
        (wp, l_um), move, offset = context["inverter_best"]
        lines.append(f"inverter best: Wn 0.42 Wp {wp} L {l_um} um, worst move {move:.1f} mV, "
                     f"worst offset {offset:.1f} mV")
    if "delay" in tables:
        _, rows = tables["delay"]
        for row in rows:
            if row[0] == "bitline" and row[5] == 0.42:
                lines.append(f"bitline {row[1]} {row[2]} C {row[3]} V Wpass {row[6]}: {row[7]} {1e12 * row[8]:.0f} ps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sizing sweeps and write build/sizing/*.csv")
    parser.add_argument("--quick", action="store_true", help="small grids for a fast smoke run")
    parser.add_argument("--output", type=Path, default=OUTPUT_DIR)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    output = arguments.output
    output.mkdir(parents=True, exist_ok=True)
    run_root = output / "runs"

    jobs_by_table, failed = {}, []
    for name, module in TABLES:
        try:
            jobs_by_table[name] = module.jobs(arguments.quick)
        except spice.SimulationError as exc:
            failed.append(f"{name}: {exc}")
    all_jobs = [job for jobs in jobs_by_table.values() for job in jobs]
    results, errors = run_all(all_jobs, run_root)

    context, tables = {}, {}
    for name, module in TABLES:
        path = output / f"{name}.csv"
        path.unlink(missing_ok=True)
        if name not in jobs_by_table:
            continue
        job_errors = [errors[job.name] for job in jobs_by_table[name] if job.name in errors]
        if job_errors:
            failed.append(f"{name}: " + "; ".join(job_errors))
            continue
        try:
            header, rows = module.build(results, arguments.quick, context)
            write_table(path, header, rows)
        except (measure.MeasureError, spice.SimulationError, ValueError, KeyError) as exc:
            failed.append(f"{name}: {type(exc).__name__}: {exc}")
            continue
        tables[name] = (header, rows)
        print(f"wrote {path.relative_to(PROJECT_ROOT) if path.is_relative_to(PROJECT_ROOT) else path} "
              f"({len(rows)} rows)")

    for line in summary(context, tables):
        print(line)
    print(f"wall time {time.monotonic() - start:.1f} s for {len(all_jobs)} ngspice runs")

    if failed:
        for message in failed:
            print(f"FAILED {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
