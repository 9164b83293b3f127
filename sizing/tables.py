"""Build gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps.

Run from the project root:  python3 -m sizing.tables   (make sizing-tables)

Writes sizing/tables/sg13_lv_nmos.csv and sg13_lv_pmos.csv (tt, 27 C: gm/ID, ID/W, gds,
Cgg, drain-current noise at 1 kHz and at 100 MHz, per L and VGS), vth_vs_l.csv (the model's
Vth per L at |VDS| = 50 mV, tt, 27 C; switch L is picked from it) and corners.csv (VGS and
gm/ID at ss -40 C and ff 105 C, for the headroom checks). One ngspice thread, a few minutes.
Work files go to build/sizing/tables/.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "sizing" / "tables"
WORK = ROOT / "build" / "sizing" / "tables"
COMMAND = "make sizing-tables (python3 -m sizing.tables)"

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

# Sweep: W = 10 um in 2 fingers; L from the kit's minimum to 10 um; |VGS| 0.1..1.0 V.
W_UM = 10.0
NG = 2
L_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0]
VGS = [round(0.1 + 0.025 * i, 4) for i in range(37)]
VDS = 0.3  # |VDS| of the sweep (near the pair's and the loads' operating points)
CORNERS = {"ss_cold": ("ss", -40.0), "ff_hot": ("ff", 105.0)}
CORNER_L_UM = [0.13, 0.5, 1.0, 2.0]

COLUMNS = ["l_um", "vgs", "id_a", "gm_s", "gds_s", "cgg_f", "vth",
           "sid_1k", "sid_100m", "gm_id", "id_w", "gm_gds", "svg_1k", "svg_th"]


def deck(dev: str, temp: float, process: str, noise: bool, lengths: list[float],
         vds: float = VDS) -> str:
    """One ngspice deck that prints a ROW line per (L, VGS)."""
    sgn = 1.0 if dev == "nmos" else -1.0
    rows = []
    for l in lengths:
        rows.append(f"alterparam lp={l}e-6\nreset")
        for v in VGS:
            rows.append(f"alter vg dc = {sgn * v:.4f}\nop")
            p = f"@n.xm.nsg13_lv_{dev}"
            rows.append(f"let r_id = {sgn}*(-i(vd))\nlet r_gm = {p}[gm]\nlet r_gds = {p}[gds]\n"
                        f"let r_vth = {p}[vth]")
            if noise:
                rows.append("ac lin 1 1e6 1e6\nlet r_cgg = abs(imag(i(vg)))/(2*pi*1e6)")
                rows.append("noise v(nout) vg lin 2 1e3 1e8\nsetplot previous\n"
                            "let r_s1 = onoise_spectrum[0]^2\nlet r_s2 = onoise_spectrum[1]^2")
            else:
                rows.append("let r_cgg = 0\nlet r_s1 = 0\nlet r_s2 = 0")
            rows.append(f'echo "ROW {l} {v} $&r_id $&r_gm $&r_gds $&r_cgg $&r_vth $&r_s1 $&r_s2"')
    body = "\n".join(rows)
    return f"""* gm/ID sweep of sg13_lv_{dev}, {process}, {temp} C, |VDS| = {vds} V
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.temp {temp}
.param lp=1e-6
Vg g 0 dc 0 ac 1
Vd d 0 {sgn * vds}
Hn nout 0 Vd 1
Xm d g 0 0 sg13_lv_{dev} w={W_UM}u l={{lp}} ng={NG}
.control
set num_threads=1
let r_id = 0
let r_gm = 0
let r_gds = 0
let r_vth = 0
let r_cgg = 0
let r_s1 = 0
let r_s2 = 0
{body}
.endc
.end
"""


def run(deck_text: str, name: str) -> list[list[float]]:
    WORK.mkdir(parents=True, exist_ok=True)
    init = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (WORK / ".spiceinit").write_text(init.read_text())
    path = WORK / f"{name}.sp"
    path.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    res = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, env=env,
                         capture_output=True, text=True, timeout=1800)
    (WORK / f"{name}.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (see {name}.log)")
    rows = []
    for line in res.stdout.splitlines():
        if line.startswith("ROW "):
            rows.append([float(x) for x in line.split()[1:]])
    if not rows:
        raise RuntimeError(f"ngspice printed no table rows for {path}")
    return rows


def derive(rows: list[list[float]]) -> list[list[float]]:
    out = []
    for l, vgs, i_d, gm, gds, cgg, vth, s1, s2 in rows:
        gm_id = gm / i_d if i_d > 0 else 0.0
        svg1 = s1 / gm ** 2 if gm > 0 else 0.0
        svgt = s2 / gm ** 2 if gm > 0 else 0.0
        out.append([l, vgs, i_d, gm, gds, cgg, abs(vth), s1, s2, gm_id, i_d / W_UM,
                    gm / gds if gds > 0 else 0.0, svg1, svgt])
    return out


def write_csv(path: Path, header: str, columns: list[str], rows: list[list[float]]) -> None:
    lines = [f"# {header}", ",".join(columns)]
    lines += [",".join(f"{v:.6g}" for v in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    vth_rows: dict[float, list[float]] = {}
    for dev in ("nmos", "pmos"):
        rows = derive(run(deck(dev, 27.0, "tt", True, L_UM), f"{dev}_tt"))
        write_csv(OUT / f"sg13_lv_{dev}.csv",
                  f"made by {COMMAND}: ngspice, sg13_lv_{dev} W = {W_UM} um in {NG} fingers, "
                  f"tt, 27 C, |VDS| = {VDS} V; id_w in A/um; sid in A^2/Hz at 1 kHz and 100 MHz; "
                  f"svg = sid/gm^2 (V^2/Hz) at 1 kHz (flicker + thermal) and 100 MHz (thermal); "
                  f"cgg from the gate's AC current at 1 MHz; vth is the model's at this bias",
                  COLUMNS, rows)
        lin = run(deck(dev, 27.0, "tt", False, L_UM, vds=0.05), f"{dev}_vth")
        for r in lin:
            if abs(r[1] - 0.5) < 1e-6:
                vth_rows.setdefault(r[0], [r[0], 0.0, 0.0])[1 if dev == "nmos" else 2] = abs(r[6])
    write_csv(OUT / "vth_vs_l.csv",
              f"made by {COMMAND}: ngspice, the model's Vth at |VDS| = 50 mV, |VGS| = 0.5 V, "
              f"W = {W_UM} um, tt, 27 C",
              ["l_um", "vth_nmos", "vth_pmos"], [vth_rows[l] for l in sorted(vth_rows)])
    corner_rows = []
    for cname, (proc, temp) in CORNERS.items():
        for dev in ("nmos", "pmos"):
            for r in derive(run(deck(dev, temp, proc, False, CORNER_L_UM), f"{dev}_{cname}")):
                corner_rows.append([0.0 if cname == "ss_cold" else 1.0,
                                    0.0 if dev == "nmos" else 1.0, r[0], r[1], r[2], r[9], r[10]])
    write_csv(OUT / "corners.csv",
              f"made by {COMMAND}: ngspice, W = {W_UM} um, |VDS| = {VDS} V; corner 0 = ss -40 C, "
              f"1 = ff 105 C; dev 0 = sg13_lv_nmos, 1 = sg13_lv_pmos",
              ["corner", "dev", "l_um", "vgs", "id_a", "gm_id", "id_w"], corner_rows)
    print(f"tables written to {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
