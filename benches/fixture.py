"""Bench fixture for command benches."""

import re
from pathlib import Path

FLAT = "* channel, extracted"

# start of a control section that measures the injection capacitor
MEASURE_CINJ = """.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vinj)/(v(xdut.inj) - v(xdut.in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt
setplot const
"""


def fixture_text(root, netlist):
    """The fixture, with inner nets under the flat extraction's names when the netlist
    holds the extracted channel. Deck benches get this from signoff; a command bench
    includes the fixture itself, and a start under an absent name that holds an
    expression stops ngspice with a syntax error."""
    text = (Path(root) / "benches" / "dut.spice").read_text()
    if FLAT in Path(netlist).read_text():
        text = re.sub(r"\bxchannel\.(x[a-z]+)\.(\w+)", r"xchannel.\1_\2", text)
    return text


def write_fixture(run, root, netlist):
    path = Path(run) / "dut.spice"
    path.write_text(fixture_text(root, netlist))
    return path
