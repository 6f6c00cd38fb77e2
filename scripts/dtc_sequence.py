#!/usr/bin/env python3
"""Write the code stimulus of benches/dtc.sp: the ordered sweep, the supply-step edges, then the random-order sweep."""

import re
import sys
from pathlib import Path

import numpy as np

DECK = Path(__file__).resolve().parent.parent / "benches" / "dtc.sp"
BITS = 10
WARM_UP = 2                    # edges at code 0 before the first measured one

# Every bit weight, 28 for the pedestal at typical (about code 25), both sides of every carry into bit 6 and up, and 928,
# which closes the 174 ps window at ff_n40C_1v89 (near code 904) before 1023 does.
CODES = ([0, 1, 2, 4, 8, 16, 28, 32] + [code for k in range(1, 15) for code in (64 * k - 1, 64 * k)]
         + [928, 1023])
# After the sweep: 1023 with vddq raised, then 0 raised, then 0 at vddq again.
SUPPLY_CODES = [1023, 0, 0]
RANDOM_SEED = 8
# A mismatch sample stops at this code. The 174 ps window ends near code 425 at typical, the only corner
# that samples run at, and scripts/dtc_inl.py fails a sample whose window is not closed by then.
SAMPLE_LAST_CODE = 576
# The run ends this long after the last timed edge, before fb falls again.
TAIL_NS = 4


def random_order(codes, seed=RANDOM_SEED):
    """The same codes in a fixed shuffled order, none of them right after the code it follows in the ordered sweep."""
    rng = np.random.default_rng(seed)
    previous = {code: before for before, code in zip([0] + codes[:-1], codes)}
    while True:
        order = [int(code) for code in rng.permutation(codes)]
        if all(previous[code] != before for before, code in zip([SUPPLY_CODES[-1]] + order[:-1], order)):
            return order


def edge_time_ns(edge):
    """fb rises at 1 ns and every 10 ns after; edges count from 1."""
    return 10 * edge - 9


def sources(codes):
    """PWL level sources, one a bit, each code set 0.3 ns after fb falls ahead of its edge."""
    lines = []
    for bit in range(BITS):
        points = ["0 0"]
        level = 0
        for index, code in enumerate(codes):
            new = (code >> bit) & 1
            if new != level:
                change = edge_time_ns(WARM_UP + 1 + index) - 4.7
                points.append(f"{change:.1f}n {'{vdd}' if level else 0} {change + 0.1:.1f}n {'{vdd}' if new else 0}")
                level = new
        line, text = f"vk{bit} k{bit}_src 0 pwl(", []
        for word in points:
            if len(line) + len(word) > 100:
                text.append(line.rstrip())
                line = "+ "
            line += word + " "
        text.append(line.rstrip() + ")")
        lines += text
        lines.append(f"xk{bit} k{bit}_src vssl vssl vddl vddl k{bit} sky130_fd_sc_hd__buf_2")
    return lines


def substitute(pattern, replacement, deck):
    deck, count = re.subn(pattern, replacement, deck)
    if count != 1:
        raise SystemExit(f"dtc_sequence: '{pattern}' matched {count} times in {DECK}")
    return deck


def main():
    shuffled = random_order(CODES)
    codes = CODES + SUPPLY_CODES + shuffled
    deck = DECK.read_text()
    begin = deck.index("vk0 k0_src")
    end = deck.index("* device under test")
    deck = deck[:begin] + "\n".join(sources(codes)) + "\n\n" + deck[end:]

    sweep = len(CODES)
    sample_sweep = CODES.index(SAMPLE_LAST_CODE) + 1
    last = WARM_UP + sweep                       # edge of the last ordered code
    first_random = last + len(SUPPLY_CODES) + 1
    step_up = edge_time_ns(last) + 6
    step_down = edge_time_ns(last + 2) + 6
    sample_stop = edge_time_ns(WARM_UP + sample_sweep) + TAIL_NS
    stop = edge_time_ns(first_random + len(shuffled) - 1) + TAIL_NS

    deck = substitute(r"pwl\(0 \{vdd\} [\d.]+n \{vdd\} [\d.]+n \{vdd \+ 0.01\} [\d.]+n \{vdd \+ 0.01\} [\d.]+n \{vdd\}\)",
                      f"pwl(0 {{vdd}} {step_up}n {{vdd}} {step_up + 0.2:.1f}n {{vdd + 0.01}} {step_down}n {{vdd + 0.01}} "
                      f"{step_down + 0.2:.1f}n {{vdd}})", deck)
    deck = substitute(r"\.tran 2p \d+n 0 200p", f".tran 2p {stop}n 0 200p", deck)
    deck = substitute(r"\n  tran 2p \d+n 0 200p\n  let ordered = \d+",
                      f"\n  tran 2p {sample_stop}n 0 200p\n  let ordered = {sample_sweep}", deck)
    deck = substitute(r"\n  run\n  let ordered = \d+", f"\n  run\n  let ordered = {sweep}", deck)
    deck = substitute(r"(mismatch sample needs only the INL, so it measures the ordered sweep up to code )\d+",
                      rf"\g<1>{SAMPLE_LAST_CODE}", deck)
    deck = substitute(r"meas tran dtc_current avg i\(vsup\) from=\d+n to=\d+n",
                      f"meas tran dtc_current avg i(vsup) from={edge_time_ns(WARM_UP + 1)}n to={edge_time_ns(last + 1)}n",
                      deck)
    deck = substitute(r"compose codes values [\d ]+", "compose codes values " + " ".join(map(str, CODES)), deck)
    deck = substitute(r"while i < ordered\n  let edge = i \+ \d+\n",
                      f"while i < ordered\n  let edge = i + {WARM_UP + 1}\n", deck)
    deck = substitute(r"let edge = i \+ \d+\n    meas tran t_in when v\(fb\)=half rise=\$&edge\n    let start = t_in - 1n\n    let step",
                      f"let edge = i + {last}\n    meas tran t_in when v(fb)=half rise=$&edge\n    let start = t_in - 1n\n    let step",
                      deck)
    deck = substitute(r"compose random_codes values [\d ]+\n  let i = 0\n  while i < \d+\n    let edge = i \+ \d+",
                      "compose random_codes values " + " ".join(map(str, shuffled))
                      + f"\n  let i = 0\n  while i < {len(shuffled)}\n    let edge = i + {first_random}", deck)
    DECK.write_text(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
