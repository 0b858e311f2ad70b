"""Bar chart of the critical charges of the qcrit gate (flow/harden/qcrit.py).

usage: qcrit_chart.py DATA.json OUT.png
Runs under a Python with matplotlib (run/venv, flow/requirements.txt). DATA
(qcrit.chart_data): cap_fc, corners, groups [{label, bars [{label, values
{corner: fC or null}}]}], baseline {corner: fC} (the unhardened latch's,
named baseline_label), band [lo, hi], other_baselines [{label, values
{corner: fC}}] (the unhardened flip-flop's). One panel per corner; a bar
per node and stored value, grouped by cell; a charge above the cap ("> cap",
null) is drawn up to the cap, hatched and marked "> cap"; the band around
the latch baseline is shaded, each other baseline is a dotted line. Exit 1
on any problem.
"""
import json
import sys


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = json.loads(open(sys.argv[1]).read())
    out = sys.argv[2]
    cap = data["cap_fc"]
    corners = data["corners"]
    groups = data["groups"]
    colours = ["#4477aa", "#228833", "#ee6677", "#ccbb44", "#66ccee", "#aa3377"]
    fig, axes = plt.subplots(len(corners), 1, figsize=(14, 3.6 * len(corners)), squeeze=False)
    for ax, c in zip(axes[:, 0], corners):
        x, ticks, labels = 0, [], []
        for k, g in enumerate(groups):
            col = colours[k % len(colours)]
            first = True
            for b in g["bars"]:
                v = b["values"][c]
                above = v is None
                h = cap if above else v
                ax.bar(x, h, color="white" if above else col, edgecolor=col, hatch="//" if above else None,
                       label=g["label"] if first else None)
                if above:
                    ax.text(x, cap * 1.1, "> cap", ha="center", va="bottom", fontsize=6, rotation=90)
                else:
                    ax.text(x, h * 1.05, f"{v:.0f}", ha="center", va="bottom", fontsize=6, rotation=90)
                ticks.append(x)
                labels.append(b["label"])
                first = False
                x += 1
            x += 1
        base = data["baseline"][c]
        lo, hi = data["band"]
        ax.axhspan(base * lo, base * hi, color="#999999", alpha=0.25, label=f"link-cut band [{lo:g}, {hi:g}] x baseline {data.get('baseline_label', '')}")
        ax.axhline(base, color="#555555", lw=0.8, ls="--",
                   label=f"baseline {data.get('baseline_label', '')} {base:.1f} fC")
        for ob in data.get("other_baselines", []):
            ax.axhline(ob["values"][c], color="#aa3377", lw=0.8, ls=":",
                       label=f"baseline {ob['label']} {ob['values'][c]:.1f} fC")
        ax.axhline(cap, color="black", lw=0.8, label=f"cap {cap:g} fC")
        ax.set_yscale("log")
        ax.set_ylim(10, cap * 10)
        ax.set_xticks(ticks)
        ax.set_xticklabels(labels, rotation=90, fontsize=7)
        ax.set_ylabel("critical charge (fC)")
        ax.set_title(f"corner {c}", fontsize=9)
        ax.legend(fontsize=6, loc="upper left", ncol=3)
    fig.tight_layout()
    fig.savefig(out, dpi=80, metadata={"Software": None})
    plt.close(fig)


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any problem: no chart
        print(f"qcrit_chart: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
