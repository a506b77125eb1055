import numpy as np

QUANTITIES = ("id_w", "gm_id", "gm_gds", "cgg_w", "cgd_w", "vt", "ft")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class TableError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def check(table):
    """Reject a table with a missing, misshapen, undefined or unphysical quantity."""
    label = " ".join(str(table.get(key, "?")) for key in ("kit", "device", "corner"))
    for key in QUANTITIES + ("vgs", "lengths", "vdd", "temp", "w"):
        if key not in table:
            raise TableError(f"table {label}: {key} is missing")
    vgs = np.asarray(table["vgs"], dtype=float)
    lengths = np.asarray(table["lengths"], dtype=float)
    vdd = float(table["vdd"])
    shape = (lengths.size, vgs.size)
    if vgs.ndim != 1 or vgs.size < 3 or np.any(np.diff(vgs) <= 0) or lengths.ndim != 1 or np.any(np.diff(lengths) <= 0):
        raise TableError(f"table {label}: vgs and lengths must rise along one axis")
    for key in QUANTITIES:
        values = np.asarray(table[key], dtype=float)
        if values.shape != shape:
            raise TableError(f"table {label}: {key} has shape {values.shape}, expected {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"table {label}: {key} has NaN or infinite values")

    # physical bounds
    # The total Cgd of the shortest SKY130 PMOS in saturation at ff dips just below zero in
    # BSIM4 (about -2e-19 F/um), so a small negative Cgd is accepted.
    limit = 1 / thermal_voltage(float(table["temp"]))
    gm_id = np.asarray(table["gm_id"])
    vt = np.asarray(table["vt"])
    id_w = np.asarray(table["id_w"])
    bounds = (
        ("id_w", id_w <= 0, "ID/W must be positive"),
        ("gm_id", gm_id <= 0, "gm/ID must be positive"),
        ("gm_id", gm_id > limit, f"gm/ID above 1/UT = {limit:.2f} S/A"),
        ("gm_gds", np.asarray(table["gm_gds"]) <= 0, "gm/gds must be positive"),
        ("cgg_w", np.asarray(table["cgg_w"]) <= 0, "Cgg/W must be positive"),
        ("cgd_w", np.asarray(table["cgd_w"]) < -0.05 * np.asarray(table["cgg_w"]), "Cgd/W below -0.05 Cgg/W"),
        ("cgd_w", np.asarray(table["cgd_w"]) > np.asarray(table["cgg_w"]), "Cgd/W above Cgg/W"),
        ("ft", np.asarray(table["ft"]) <= 0, "fT must be positive"),
        ("vt", (vt <= 0) | (vt >= vdd), f"VT outside 0 to {vdd:g} V"),
    )
    for key, bad, reason in bounds:
        if np.any(bad):
            row, column = np.argwhere(bad)[0]
            raise TableError(f"table {label}: {reason} at L = {lengths[row]:g} um, VGS = {vgs[column]:.3f} V ({key} = "
                             f"{table[key][row, column]:.4g})")

    # The body sweep is optional, so that a table written before it still loads.
    if "id_w_body" in table:
        body = np.asarray(table["id_w_body"], dtype=float)
        biases = np.asarray(table.get("vsb_body", []), dtype=float)
        if (biases.ndim != 1 or biases.size < 2 or biases[0] != 0 or np.any(np.diff(biases) <= 0)
                or body.shape != (biases.size,) + shape):
            raise TableError(f"table {label}: id_w_body must have one row of shape {shape} for each rising "
                             "vsb_body from 0")
        if not np.all(np.isfinite(body)) or np.any(body <= 0):
            raise TableError(f"table {label}: id_w_body must be finite and positive")

    above = vgs[None, :] > vt[:, :1] + 0.05
    rising = np.diff(id_w, axis=1) > 0
    falling = above[:, 1:] & ~rising
    if np.any(falling):
        row, column = np.argwhere(falling)[0]
        raise TableError(f"table {label}: ID does not rise with VGS above threshold at L = {lengths[row]:g} um, VGS = "
                         f"{vgs[column + 1]:.3f} V")
