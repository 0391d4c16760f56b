import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.decimator import CYCLE_COUNTS, code_from_bits, ideal_bits, watchdog_code  # noqa: E402

CYCLES_CHANGE = {"none": 0, "wake": 1, "convert": 2, "divide": 3}


def case_lines(row):
    x = float(row["x"])
    n = int(row["cycles"])
    period_ps = round(float(row["period_ns"]) * 1000)
    if not 200_000 <= period_ps <= 1_000_000:
        raise ValueError(f"cycle period {row['period_ns']} ns is outside 200 to 1000 ns")
    bits = ideal_bits(x, n)

    # A count of edges stops CYC early for the watchdog
    if row["cyc_edges"].strip() == "all":
        edges = -1
        code, overflow = code_from_bits(bits)
    else:
        edges = int(row["cyc_edges"])
        if not 0 <= edges < n:
            raise ValueError(f"cyc_edges {edges} is not below the cycle count {n}")
        code, overflow = watchdog_code(bits[:edges + 1])

    header = [CYCLE_COUNTS.index(n), period_ps, edges, CYCLES_CHANGE[row["cycles_change"].strip()], code, int(overflow), n]
    return [" ".join(map(str, header)), " ".join("1" if bit > 0 else "0" for bit in bits)]


def main(case_file, vector_file):
    with open(case_file, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{case_file} holds no cases")
    lines = [str(len(rows))]
    for row in rows:
        lines += case_lines(row)
    Path(vector_file).write_text("\n".join(lines) + "\n")
    print(f"wrote {len(rows)} cases to {vector_file}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: make_vectors.py CASES.csv VECTORS.txt")
    main(sys.argv[1], sys.argv[2])
