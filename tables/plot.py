"""gm/ID curves of both devices at tt, 27 C, drawn to doc/tables_gmid.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# run as a plain script, so the package is found from the checkout
sys.path.insert(0, str(ROOT))

from truslew import gmid  # noqa: E402

CORNER = "tt"
TEMPERATURE = 27
VDS = 1.0
VSB = 0.0
FINGER_UM = 10.0
LENGTHS = (None, 1.0, 2.0, 5.0)
COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
STYLES = {"sg13_hv_nmos": "-", "sg13_hv_pmos": "--"}
OUTPUT = ROOT / "doc" / "tables_gmid.png"


def main():
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5), dpi=100)
    density_axis, ft_axis, gain_axis, legend_axis = axes.flat
    minimum = {}

    for device, style in STYLES.items():
        table = gmid.load(ROOT / "build" / "tables", device, CORNER)
        minimum[device] = float(table.lengths_um[0])
        for length, color in zip(LENGTHS, COLORS):
            curve = table.curve(TEMPERATURE, length or minimum[device], VDS, VSB, FINGER_UM)
            gm_id = curve.quantity("gm_id")
            density = curve.quantity("id_w")

            # gm/ID rises to its peak in weak inversion and falls above it,
            # so only the part from the peak upward is drawn against gm/ID
            conducting = density > 1e-11
            peak = int(np.argmax(np.where(conducting, gm_id, -np.inf)))
            branch = slice(peak, None)

            density_axis.semilogx(density[conducting], gm_id[conducting], style, color=color)
            ft_axis.semilogy(gm_id[branch], curve.quantity("ft")[branch] / 1e9, style, color=color)
            gain_axis.semilogy(gm_id[branch], curve.quantity("gm_gds")[branch], style, color=color)

    # labels
    density_axis.set_xlabel("ID/W (A/um)")
    density_axis.set_ylabel("gm/ID (1/V)")
    density_axis.set_xlim(1e-11, 1e-3)
    ft_axis.set_xlabel("gm/ID (1/V)")
    ft_axis.set_ylabel("fT (GHz)")
    ft_axis.set_ylim(bottom=1e-3)
    gain_axis.set_xlabel("gm/ID (1/V)")
    gain_axis.set_ylabel("gm/gds")
    for axis in (density_axis, ft_axis, gain_axis):
        axis.grid(True, alpha=0.4)
    for axis in (ft_axis, gain_axis):
        axis.set_xlim(0, 30)

    # legend
    legend_axis.axis("off")
    shortest = " / ".join(f"{minimum[device]:g}" for device in STYLES)
    handles = [Line2D([], [], color=color, label=f"L = {length:g} um" if length else f"L = {shortest} um")
               for length, color in zip(LENGTHS, COLORS)]
    handles += [Line2D([], [], color="black", linestyle=style, label=device) for device, style in STYLES.items()]
    title = f"{CORNER}, {TEMPERATURE} C, VDS = {VDS:.1f} V, VSB = {VSB:g} V"
    legend_axis.legend(handles=handles, loc="center", frameon=False, fontsize=11, title=title, title_fontsize=11)

    figure.tight_layout()
    figure.savefig(OUTPUT, pil_kwargs={"optimize": True})
    print(OUTPUT.relative_to(ROOT))


if __name__ == "__main__":
    main()
