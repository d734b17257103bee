"""Cosim bench: codes of both searches, their hits and the checks on the fine code."""

import os
import sys

from gamutpixel.charge import ELECTRON, read_capacitance, step_electrons
from gamutpixel.cosim import hits_per_request, logic_level, read_code, rising_edges, search_code
from gamutpixel.errors import MeasurementError
from gamutpixel.tot import pulses
from gamutpixel.waveform import read_wrdata

INJECTIONS = 3
REQUEST_WINDOW = (25 + 180) * 10e-9
SEARCH_CHARGE = 900 + 75 / 2

# name, start, end and read time of each search
SEARCHES = (("coarse", 0.5e-6, 29.5e-6), ("fine", 230e-6, 259e-6))
LARGE_AT = 260e-6
SMALL_AT = 263e-6
CHECKS_END = 266e-6
STORE_AT = 266.9e-6
CHARGE_AFTER = 0.24e-6


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(os.path.join(run, "cosim.txt"))
    cinj = read_capacitance(os.path.join(run, "cinj.txt"))
    t = wave["time"]
    hit = wave["v(xdut.hit)"]
    request = wave["v(inj_search)"]
    top = wave["v(xdut.inj)"]
    bottom = wave["v(xdut.in)"]
    done = wave["v(done)"]
    levels = [wave[f"v(trim{bit}_level)"] for bit in range(4)]
    request_level = 0.5 * SEARCH_CHARGE * ELECTRON / cinj
    errors = 0
    codes = {}
    strays = 0
    charges = []

    # judge each search
    for name, start, end in SEARCHES:
        finished = logic_level(t, done, end, vdd)
        code = read_code(t, levels, end, vdd)
        codes[name] = code
        requests = rising_edges(t, request, request_level, after=start, before=end)
        hits = rising_edges(t, hit, vdd / 2, after=start, before=end)
        counts, lost = hits_per_request(requests, hits, REQUEST_WINDOW)
        strays += len(lost)
        charges += [step_electrons(cinj, t, top, bottom, at - 2e-8, at + CHARGE_AFTER) for at in requests]
        print(f"{name} search: {len(requests)} requests, {len(hits)} hits, done {finished}, code {code}")
        if not finished:
            print(f"{name} search has not raised done by {end * 1e6:.1f} us")
            errors += 1
        if code in (0, 15):
            print(f"{name} search ran off the span (code {code})")
            errors += 1
        try:
            expected, steps = search_code(counts, INJECTIONS)
        except MeasurementError as error:
            print(f"{name} search: {error}")
            errors += 1
            continue
        for trial, fired in steps:
            print(f"{name} trial code {trial:2d}: {fired} of {INJECTIONS} requests fired")
        if expected != code:
            print(f"{name} search settled on code {code}, where its hits give code {expected}")
            errors += 1

    # count the pulses of the checks on the fine code
    large = rising_edges(t, hit, vdd / 2, after=LARGE_AT, before=SMALL_AT)
    small = rising_edges(t, hit, vdd / 2, after=SMALL_AT, before=CHECKS_END)
    print(f"1 ke: {len(large)} pulse(s), 0.3 ke: {len(small)} pulse(s)")
    if logic_level(t, hit, LARGE_AT, vdd) or logic_level(t, hit, SMALL_AT, vdd) or logic_level(t, hit, CHECKS_END, vdd):
        print("hit is high at the start or end of a check")
        errors += 1
    if len(large) != 1:
        print(f"1 ke gave {len(large)} pulses, not one")
        errors += 1
    if small:
        print(f"0.3 ke fired {len(small)} pulse(s)")
        errors += 1

    # compare the stored codes with the ones found
    held = [read_code(t, levels, at, vdd) for at in (LARGE_AT, SMALL_AT, CHECKS_END)]
    stored = read_code(t, levels, STORE_AT, vdd)
    if any(code != codes["fine"] for code in held):
        print(f"fine code during the checks {held}, found {codes['fine']}")
        errors += 1
    if stored != codes["coarse"]:
        print(f"stored coarse code {stored}, found {codes['coarse']}")
        errors += 1

    print(f"errors = {errors}")
    print(f"code_coarse = {codes['coarse']}")
    print(f"code_fine = {codes['fine']}")
    print(f"code_coarse_stored = {stored}")
    print(f"pulses_1ke = {len(large)}")
    print(f"pulses_300e = {len(small)}")
    print(f"stray_pulses = {strays}")
    if charges:
        print(f"q_search_min_e = {min(charges):.1f}")
        print(f"q_search_max_e = {max(charges):.1f}")
    print(f"q_1ke_e = {step_electrons(cinj, t, top, bottom, LARGE_AT - 2e-8, LARGE_AT + CHARGE_AFTER):.1f}")
    print(f"q_300e_e = {step_electrons(cinj, t, top, bottom, SMALL_AT - 2e-8, SMALL_AT + CHARGE_AFTER):.1f}")
    complete = [pulse for pulse in pulses(t, hit, vdd / 2) if LARGE_AT <= pulse[0] < SMALL_AT]
    if len(large) == 1 and len(complete) == 1:
        print(f"tot_1ke_ns = {1e9 * (complete[0][1] - complete[0][0]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
