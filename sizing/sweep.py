"""Device sweeps of sg13_lv_nmos and sg13_lv_pmos in ngspice."""

import os
import subprocess
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.3
VDS_STEP = 0.05
VGS_STOP = 1.2
VGS_STEP = 0.005
CORNER_LIB = "mos_tt"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SweepError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").is_file():
        raise SweepError(f"no sg13g2 model library under {kit}")
    return kit


def deck_text(device, length_um, data_file, kit, corner=CORNER_LIB, temp=27):
    sign = -1 if device == "pmos" else 1
    lines = [
        f"{device} sweep at L {length_um}u",
        f".lib {kit}/models/cornerMOSlv.lib {corner}",
        f".temp {temp}",
        f"vd d 0 {sign * VDS}",
        f"vd2 d2 0 {sign * (VDS + VDS_STEP)}",
        "vg g 0 0",
        f"xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1"
        f" as={WIDTH_UM * 0.34:.4f}p ad={WIDTH_UM * 0.34:.4f}p"
        f" ps={2 * (WIDTH_UM + 0.34):.4f}u pd={2 * (WIDTH_UM + 0.34):.4f}u",
        f"xm2 d2 g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1"
        f" as={WIDTH_UM * 0.34:.4f}p ad={WIDTH_UM * 0.34:.4f}p"
        f" ps={2 * (WIDTH_UM + 0.34):.4f}u pd={2 * (WIDTH_UM + 0.34):.4f}u",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(g) i(vd) i(vd2) @n.xm.nsg13_lv_{device}[cgg]",
        f"dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}",
        f"let cgg = @n.xm.nsg13_lv_{device}[cgg]",
        f"let vgs = {sign} * v(g)",
        f"let id1 = {-sign} * i(vd)",
        f"let id2 = {-sign} * i(vd2)",
        f"wrdata {data_file} vgs id1 id2 cgg",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, length_um, workdir, corner=CORNER_LIB, temp=27):
    kit = kit_root()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = "\n".join(f"osdi '{kit}/osdi/{name}'" for name in OSDI)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\n" + init + "\n")
    stem = f"{device}_l{length_um:g}" if corner == CORNER_LIB and temp == 27 else f"{device}_l{length_um:g}_{corner}_{temp}"
    data_file = f"{stem}.dat"
    (workdir / f"{stem}.sp").write_text(deck_text(device, length_um, data_file, kit, corner, temp))
    (workdir / data_file).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=workdir,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise SweepError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"ngspice timed out on {stem}") from error
    (workdir / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors=0", ""):
        raise SweepError(f"ngspice failed on {stem}, see {workdir / (stem + '.log')}")
    return read_sweep(workdir / data_file)


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep output {path} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header[:1] != ["v-sweep"] and "vgs" not in header:
        raise SweepError(f"{path}: unexpected header {header}")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise SweepError(f"{path}: unreadable number") from error
    names = [h for h in header]
    columns = {}
    for key in ("vgs", "id1", "id2", "cgg"):
        if key not in names:
            raise SweepError(f"{path}: column {key} missing")
        columns[key] = data[:, names.index(key)]
    if len(columns["vgs"]) < 10:
        raise SweepError(f"{path}: too few points")
    return columns
