"""The carry ramp: code edges of the whole channel on transistors across one carry of
DCDS, on a grid of 0.05 LSB of dV at one reset level, and the DNL of the four codes
about the carry.

A ramp in steps of 0.05 LSB would take about 100 rows a carry. Each edge is found on the
same grid instead: rows at the codes' nominal centres bracket every edge, and then each
bracket is narrowed by rows placed where the preamplifier's output at the latch edge of
the edge's own decision crosses the latch's threshold, interpolated between rows that reached that
decision in the same state. The codes alone decide: an edge is known once two rows one
grid step apart read either side of it. Where the transfer is monotonic these are the
edges of the 0.05 LSB ramp, so any reversal of the codes voids the figure."""

import argparse
import concurrent.futures
import os
import re
import sys

import numpy as np

from . import characterise, spice

DECK = os.path.join("benches", "channel_ramp.sp")
LSB = 0.78125e-3
VRST = 1.25
STEP_LSB = 0.05
CELLS_PER_LSB = 20
# the code that the model's trim search picks for a nominal column at ss_cold
TRIM_CODE = 9
# the four codes about each carry, by the carry's upper code
CARRIES = {768: (766, 767, 768, 769), 256: (254, 255, 256, 257)}
DNL_LIMIT_LSB = 0.9
WORKERS = 2
ROUNDS = 8
ROWS_A_CARRY = 64
ROOT_LINK = "project_root"


def target(dv_lsb):
    """The column target of one row a dV: VRST, then VSIG from 212 to 730 ns of the row."""
    points = [f"0 {VRST}"]
    for row, dv in enumerate(dv_lsb):
        start = 1e-6 * row
        vsig = VRST - dv * LSB
        points.append(f"{start + 210e-9:.6e} {VRST} {start + 212e-9:.6e} {vsig:.7f} "
                      f"{start + 730e-9:.6e} {vsig:.7f} {start + 732e-9:.6e} {VRST}")
    return "vtarget target 0 pwl(" + " ".join(points) + ") td={t_first-10e-9}"


def row_deck(root, workdir, dv_lsb, trim):
    text = characterise.plain_deck(root, DECK, None,
                                   {"trim_code": trim, "ramp_rows": len(dv_lsb)})
    text, count = re.subn(r"^vtarget .*$", target(dv_lsb), text, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"{DECK}: no vtarget line")
    return text.replace("$ROOT", ROOT_LINK)


def convert(root, workdir, cell, trim):
    """One row at grid cell `cell`: its code, measured dV and the preamplifier's output at
    each latch edge of conversion 2, indexed by bit."""
    dv = cell / CELLS_PER_LSB
    text = spice.run(row_deck(root, workdir, [dv], trim), f"row_{cell}", workdir)
    if "ramp rows done" not in text:
        raise spice.SimulationError(f"the row at dV {dv:.2f} LSB is void")
    match = re.search(r"^row 0: code (\d+) dv (\S+)$", text, re.M)
    edges = dict((int(bit), float(x)) for bit, x in
                 re.findall(r"^edge 0 (\d) (\S+)$", text, re.M))
    if not match or len(edges) != 10:
        raise spice.SimulationError(f"the row at dV {dv:.2f} LSB printed no code or edges")
    return int(match.group(1)), float(match.group(2)), np.array([edges[b] for b in range(10)])


def deciding_bit(code):
    """The bit of DCDS whose decision moves the code from code - 1 to code."""
    return ((code - 1) ^ code).bit_length() - 1


def bracket(rows, code):
    below = [cell for cell, row in rows.items() if row[0] < code]
    above = [cell for cell, row in rows.items() if row[0] >= code]
    return (max(below) if below else None), (min(above) if above else None)


def latch_threshold(rows, bit):
    """The preamplifier output at the latch edge that separates one bit's decisions in
    every row so far, the middle of the gap between those decided each way, or zero
    where no gap separates them. Each bit has its own, because the preamplifier's output
    still moves after the edge by an amount that depends on the last step."""
    ones, zeros = [], []
    for code, _, outputs in rows.values():
        # DCDS holds conversion 2's decisions inverted
        (zeros if code >> bit & 1 else ones).append(outputs[bit])
    if not ones or not zeros or max(zeros) >= min(ones):
        return 0.0
    return 0.5 * (max(zeros) + min(ones))


def secant(rows, code, low, high):
    """Where the edge's decision sees the latch's threshold at the preamplifier's output,
    between the nearest rows on each side that reached it with the same higher bits;
    None without such a pair."""
    bit = deciding_bit(code)
    prefix = code >> (bit + 1)
    same = [cell for cell, row in rows.items() if row[0] >> (bit + 1) == prefix]
    left = [cell for cell in same if cell <= low]
    right = [cell for cell in same if cell >= high]
    if not left or not right:
        return None
    a, b = max(left), min(right)
    threshold = latch_threshold(rows, bit)
    xa, xb = rows[a][2][bit] - threshold, rows[b][2][bit] - threshold
    if xa == xb or np.sign(xa) == np.sign(xb):
        return None
    return a + (b - a) * xa / (xa - xb)


def proposals(rows, edges):
    """Grid cells for the next round: a pair about each unresolved edge's estimate."""
    wanted = set()
    for code in edges:
        low, high = bracket(rows, code)
        if low is None:
            wanted.add(high - CELLS_PER_LSB)
            continue
        if high is None:
            wanted.add(low + CELLS_PER_LSB)
            continue
        if high - low <= 1:
            continue
        estimate = secant(rows, code, low, high)
        if estimate is None:
            wanted.add((low + high) // 2)
            continue
        # three cells about the estimate, because it can miss by a cell
        nearest = int(np.round(estimate))
        around = [cell for cell in (nearest - 1, nearest, nearest + 1) if low < cell < high]
        wanted.update(around or [(low + high) // 2])
    return sorted(wanted - set(rows))


def reversals(rows):
    codes = [rows[cell][0] for cell in sorted(rows)]
    return int(np.count_nonzero(np.diff(codes) < 0))


def search(root, workdir, pool, upper, trim):
    """Every edge of the four codes about a carry, as the first grid cell that reads the
    code or above."""
    codes = CARRIES[upper]
    edges = list(range(codes[0], codes[-1] + 2))
    rows = {}
    # one row a code from a code below the four to two above, about their nominal centres
    cells = [CELLS_PER_LSB * code + CELLS_PER_LSB // 2 for code in range(codes[0] - 1, codes[-1] + 3)]
    for _ in range(ROUNDS):
        if not cells:
            break
        if len(rows) + len(cells) > ROWS_A_CARRY:
            raise ValueError(f"carry {upper}: more than {ROWS_A_CARRY} rows needed")
        for cell, result in zip(cells, pool.map(lambda c: convert(root, workdir, c, trim), cells)):
            rows[cell] = result
        cells = proposals(rows, edges)
    if cells:
        raise ValueError(f"carry {upper}: edges unresolved after {ROUNDS} rounds")
    return rows, {code: bracket(rows, code)[1] for code in edges}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("carry", type=int, choices=sorted(CARRIES))
    parser.add_argument("--trim", type=int, default=TRIM_CODE, choices=range(16))
    args = parser.parse_args(sys.argv[1:])
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        print("ramp: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    # ngspice reads the netlist in lower case, so the project is reached through a link
    link = os.path.join(workdir, ROOT_LINK)
    if not os.path.lexists(link):
        os.symlink(root, link)
    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            rows, levels = search(root, workdir, pool, args.carry, args.trim)
    except (spice.SimulationError, ValueError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    for cell in sorted(rows):
        code, measured, _ = rows[cell]
        print(f"ramp: dV {cell / CELLS_PER_LSB:8.2f} LSB set, {measured:9.3f} LSB at the "
              f"column, code {code}")
    error = max(abs(rows[cell][1] - cell / CELLS_PER_LSB) for cell in rows)
    print(f"ramp: trim code {args.trim}, VRST {VRST} V, {len(rows)} rows, the column within "
          f"{error:.3f} LSB of each set dV")
    worst = 0.0
    for code in CARRIES[args.carry]:
        width = (levels[code + 1] - levels[code]) / CELLS_PER_LSB
        dnl = width - 1.0
        print(f"ramp: code {code} from {levels[code] / CELLS_PER_LSB:.2f} to "
              f"{levels[code + 1] / CELLS_PER_LSB:.2f} LSB, DNL {dnl:+.2f} LSB "
              f"(limit {DNL_LIMIT_LSB})")
        worst = max(worst, abs(dnl))
    flips = reversals(rows)
    print(f"ramp_reversals_{args.carry} = {flips}")
    print(f"ramp: cpu {spice.cpu_seconds():.1f} s")
    if flips:
        print("ramp: the codes reverse along dV, so the edges are not those of a ramp and "
              "no DNL is printed")
        return 1
    print(f"carry_dnl_{args.carry}_lsb = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
