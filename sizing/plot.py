import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def plot_tables(tables, path):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True)
    for column, device in enumerate(("nmos", "pmos")):
        for (name, length), table in sorted(tables.items()):
            if name != device:
                continue
            keep = table["id_w"] > 1e-12
            density = table["id_w"][keep] * 1e6
            axes[0][column].semilogx(density, table["gm_id"][keep], label=f"L {length:g} um")
            axes[1][column].loglog(density, np.clip(table["gm_gds"][keep], 1, 1e4))
        axes[0][column].set_title(f"sg13_lv_{device}, tt 27 C, |VDS| 0.3 V")
        axes[0][column].set_ylabel("gm/ID (1/V)")
        axes[1][column].set_ylabel("gm/gds")
        axes[1][column].set_xlabel("ID/W (uA/um)")
        axes[0][column].grid(True, which="both", alpha=0.3)
        axes[1][column].grid(True, which="both", alpha=0.3)
        axes[0][column].set_xlim(1e-4, 1e2)
    axes[0][0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
