import math
from pathlib import Path
out = Path(__file__).resolve().parent
COLUMNS = ("vgs","id","id_per_w","gm","gds","gm_id","gm_gds","cgg","ft_hz","vth")
K, VT, FLOOR, LAMBDA, CGG, W = 2e-3, 0.3, 0.0025, 0.1, 20e-15, 10.0

def row(vgs, floor):
    x = vgs - VT
    current = K * (x * x + floor)
    gm = 2 * K * x
    gds = LAMBDA * current
    return [vgs, current, current / W, gm, gds, gm / current, gm / gds, CGG, gm / (2 * math.pi * CGG), VT]

def write(name, comment, rows, header=",".join(COLUMNS)):
    lines = [f"# written by make_cases.py, {comment}", header] + [",".join(f"{v:.10g}" for v in r) for r in rows]
    (out / name).write_text("\n".join(lines) + "\n")

square = [row(round(0.35 + 0.01 * i, 2), 0.0) for i in range(86)]
write("square_law.csv", "square law, k 2 mA/V2, vt 0.3 V, lambda 0.1 1/V, cgg 20 fF, w 10 um", square)
write("square_law_reversed.csv", "square law as in square_law.csv, rows in falling vgs", square[::-1])
leaky = [row(round(0.3 + 0.01 * i, 2), FLOOR) for i in range(91)]
write("leaky.csv", "square law as in square_law.csv plus a floor of k times 0.0025 V2, so gm_id peaks at 20 1/V at vgs 0.35 V", leaky)
write("bad_header.csv", "square law with a misspelt column", square[:5], header=",".join(COLUMNS).replace("gm_id", "gmid"))
cells = [[f"{v:.10g}" for v in r] for r in square[:5]]
cells[2][3] = "0.4e-3x"
(out / "bad_cell.csv").write_text("# written by make_cases.py, square law with a garbled gm cell\n" + ",".join(COLUMNS) + "\n" + "\n".join(",".join(c) for c in cells) + "\n")
write("one_row.csv", "square law cut to one row", square[:1])
