"""ToT transfer, 64 charges in one range."""

import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches.fixture import MEASURE_CINJ, write_fixture
from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.linearity import inl_percent, reversals
from gamutpixel.tot import single_pulse
from gamutpixel.waveform import read_wrdata

POINTS = 64
LOWEST = 1000.0
FULL_SCALE = {0: 25000.0, 1: 100000.0}
RANGE_NAMES = {0: "fine", 1: "coarse"}
INL_FROM = 2000.0
STEP_AT = 1e-6
EDGE = 5e-9
STOP = 6e-6
COLUMNS = ["range", "nominal_e", "charge_e", "tot_us", "leading_edge_ns", "note"]

DECK = """gamutpixel ToT transfer, {range_name} range
.include {header}
.include {netlist}
.include {fixture}

.param ileak=0 charge={lowest}
.param cinj={{cap_carea*3.6*3.6 + 40e-18*4*3.6}}
.param step={{charge*1.602e-19/cinj}}

vdd vdd 0 {{vdd}}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* injection step with a 5 ns edge, mid code
vinj inj_source 0 dc 0 ac 1 pwl(0 0 {step_at} 0 {step_end} {{step}})
vrange range_level 0 {range_level}
vtrim0 trim0_level 0 {{vdd}}
vtrim1 trim1_level 0 {{vdd}}
vtrim2 trim2_level 0 {{vdd}}
vtrim3 trim3_level 0 0

{measure_cinj}
* one transient a charge
save v(xdut.hit) v(xdut.inj) v(xdut.in)
let index = 0
foreach q {charges}
  alterparam charge=$q
  reset
  tran 2n {stop}
  wrdata tot_{{$&index}}.txt v(xdut.hit) v(xdut.inj) v(xdut.in)
  let index = index + 1
end
quit 0
.endc
.end
"""


def nominal_charges(range_code):
    """Charges evenly from 1 ke to the range's full scale."""
    return [float(q) for q in np.linspace(LOWEST, FULL_SCALE[range_code], POINTS)]


def simulate(run, name):
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (run / f"{name}.log").read_text()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {run / (name + '.log')}")
    if "Transient op started" in text:
        raise MeasurementError(f"an operating point converged only by the transient fallback, see {run / (name + '.log')}")


def measure(run, range_code, nominal, vdd):
    """One row a charge; a point without a clean pulse keeps its reason in the note."""
    cinj = read_capacitance(run / "cinj.txt")
    rows = []
    for index, charge in enumerate(nominal):
        row = {"range": range_code, "nominal_e": f"{charge:.1f}", "charge_e": "", "tot_us": "", "leading_edge_ns": "", "note": ""}
        try:
            wave = read_wrdata(run / f"tot_{index}.txt")
            t = wave["time"]
            measured = step_electrons(cinj, t, wave["v(xdut.inj)"], wave["v(xdut.in)"], STEP_AT - 1e-8, t[-1])
            row["charge_e"] = f"{measured:.1f}"
            rise, fall = single_pulse(t, wave["v(xdut.hit)"], vdd / 2, after=STEP_AT - 1e-8)
            row["tot_us"] = f"{1e6 * (fall - rise):.5f}"
            row["leading_edge_ns"] = f"{1e9 * (rise - STEP_AT):.3f}"
        except MeasurementError as error:
            row["note"] = str(error).replace(str(run) + "/", "")
        rows.append(row)
        shown = f"ToT {row['tot_us']} us, leading edge {row['leading_edge_ns']} ns" if row["tot_us"] else f"miss: {row['note']}"
        print(f"transfer: {RANGE_NAMES[range_code]} {charge:8.1f} e nominal, {row['charge_e'] or '?'} e measured: {shown}")
    return rows


def netlist_lines(path):
    """The comment lines that name each cell's source in signoff's netlist."""
    lines = [line[1:].strip() for line in Path(path).read_text().splitlines() if line.startswith("* ")]
    return [line for line in lines if not line.startswith("The cells of")]


def write_table(path, rows, header):
    with open(path, "w", newline="") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        table = csv.DictWriter(stream, COLUMNS)
        table.writeheader()
        table.writerows(rows)


def run_bench():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    range_code = int(float(os.environ["SIGNOFF_RANGE"]))
    if range_code not in FULL_SCALE:
        raise MeasurementError(f"range {range_code} is neither 0 (fine) nor 1 (coarse)")
    nominal = nominal_charges(range_code)

    # write the deck
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run / ".spiceinit").write_text(spiceinit.read_text())
    fixture = write_fixture(run, Path.cwd(), os.environ["SIGNOFF_NETLIST"])
    deck = DECK.format(measure_cinj=MEASURE_CINJ, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], fixture=fixture,
                       range_name=RANGE_NAMES[range_code], lowest=LOWEST, step_at=STEP_AT, step_end=STEP_AT + EDGE,
                       range_level="{vdd}" if range_code else "0", stop=STOP,
                       charges=" ".join(f"{q:.1f}" for q in nominal))
    (run / "transfer.sp").write_text(deck)

    # simulate every charge
    print(f"transfer: {POINTS} charges from {LOWEST:.0f} e to {FULL_SCALE[range_code]:.0f} e, {RANGE_NAMES[range_code]} range, corner {os.environ.get('SIGNOFF_CORNER')}")
    failure = None
    try:
        simulate(run, "transfer")
    except MeasurementError as error:
        failure = error
        print(f"transfer: {error}")

    # measure, keeping the points that failed
    rows = measure(run, range_code, nominal, vdd)
    header = [f"corner {os.environ.get('SIGNOFF_CORNER')}, {vdd} V, {os.environ.get('SIGNOFF_TEMP')} C, 0 pA, trim code 7",
              "netlist: " + "; ".join(netlist_lines(os.environ["SIGNOFF_NETLIST"]))]
    if failure:
        header.append(f"simulation failed: {failure}")
    write_table(run / "transfer.csv", rows, header)
    if failure:
        raise failure

    # figures of the range
    hits = [row for row in rows if row["tot_us"]]
    misses = len(rows) - len(hits)
    charges = [float(row["charge_e"]) for row in hits]
    tots = [float(row["tot_us"]) for row in hits]
    upper = [(q, t) for q, n, t in zip(charges, [float(row["nominal_e"]) for row in hits], tots) if n >= INL_FROM]
    print(f"points = {len(rows)}")
    print(f"misses = {misses}")
    if len(upper) >= 3:
        print(f"inl_pct = {inl_percent(*zip(*upper)):.3f}")
        print(f"reversals = {reversals(charges, tots)}")
    if hits and hits[-1] is rows[-1]:
        print(f"tot_full_scale_us = {tots[-1]:.4f}")
    return 0


def gather(config, folder, out):
    """Join the ranges' tables of one signoff run into one record."""
    settings = tomllib.loads(Path(config).read_text())
    library = settings.get("library", {})
    layouts = [library["layout"].format(cell=cell) for cell in library.get("cells", []) if library.get("layout")]
    layouts += [cell["layout"] for cell in settings.get("cell", []) if cell.get("layout")]
    tables = sorted(Path(folder).glob("spec/transfer/*/transfer.csv"))
    print(f"transfer: joining {len(tables)} tables from {folder}")

    header, rows, ranges = [], [], set()
    for path in tables:
        with open(path) as stream:
            lines = stream.read().splitlines()
        header += [line[2:] for line in lines if line.startswith("# ") and line[2:] not in header]
        table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
        rows += table
        ranges |= {int(row["range"]) for row in table}
    lacking = [RANGE_NAMES[code] for code in FULL_SCALE if code not in ranges]
    if lacking:
        header.append(f"no table for the {' and '.join(lacking)} range")

    # name the run first
    header = ["ToT transfer, 64 charges a range, generated by make transfer; do not edit",
              f"command: signoff run {config} (bench benches/transfer.py)",
              f"layouts: {', '.join(dict.fromkeys(layouts)) or 'none'}",
              *header]
    write_table(out, sorted(rows, key=lambda row: (int(row["range"]), float(row["nominal_e"]))), header)
    print(f"transfer: wrote {out}, {len(rows)} points")
    return 1 if lacking else 0


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "gather":
        return gather(*sys.argv[2:])
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m benches.transfer [gather CONFIG RUN_FOLDER OUT.csv]")
    return run_bench()


if __name__ == "__main__":
    sys.exit(main())
