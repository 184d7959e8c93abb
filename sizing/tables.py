"""gm/ID tables from the device sweeps."""

import numpy as np

from .sweep import VDS_STEP, WIDTH_UM, SweepError


class TableError(ValueError):
    pass


def build_table(vgs, id1, id2, cgg, width_um=WIDTH_UM, vds_step=VDS_STEP):
    """Return gm/ID, ID/W (A/um), gm/gds and fT against VGS from one sweep."""
    vgs = np.asarray(vgs, dtype=float)
    id1 = np.asarray(id1, dtype=float)
    id2 = np.asarray(id2, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if not (len(vgs) == len(id1) == len(id2) == len(cgg)) or len(vgs) < 5:
        raise TableError("sweep columns differ in length or are too short")
    if not np.all(np.isfinite(np.concatenate([vgs, id1, id2, cgg]))):
        raise TableError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS does not rise through the sweep")
    if np.any(id1 <= 0):
        raise TableError("drain current is not positive")
    gm = np.gradient(id1, vgs)
    gds = (id2 - id1) / vds_step
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_gds = np.where(gds > 0, gm / gds, np.inf)
        ft = np.where(cgg > 0, gm / (2 * np.pi * cgg), np.nan)
    return {
        "vgs": vgs,
        "gm_id": gm / id1,
        "id_w": id1 / width_um,
        "gm_gds": gm_gds,
        "ft": ft,
    }


def density_at(table, gm_id):
    """ID/W (A/um) at a target gm/ID, interpolated on the falling part of the curve."""
    curve = table["gm_id"]
    density = table["id_w"]
    peak = int(np.argmax(curve))
    falling_gm_id = curve[peak:][::-1]
    falling_density = density[peak:][::-1]
    if not falling_gm_id[0] <= gm_id <= falling_gm_id[-1]:
        raise TableError(
            f"gm/ID {gm_id} lies outside {falling_gm_id[0]:.1f} to {falling_gm_id[-1]:.1f}")
    if np.any(np.diff(falling_gm_id) <= 0):
        order = np.argsort(falling_gm_id)
        falling_gm_id = falling_gm_id[order]
        falling_density = falling_density[order]
    return float(np.exp(np.interp(gm_id, falling_gm_id, np.log(falling_density))))


def write_table(path, table):
    names = ["vgs", "gm_id", "id_w", "gm_gds", "ft"]
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), fmt="%.6e")


__all__ = ["build_table", "density_at", "write_table", "TableError", "SweepError"]
