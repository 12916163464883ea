import argparse
import re
import sys

from snapbalun import datasheet, wrdata

CORNERS = ["ff_hot", "ss_cold_bcs", "ff_cold_wcs", "ss_hot_metal"]
FIGURES = [
    ("xfmr_ka", "coupling"), ("xfmr_ka", "q_primary"), ("coil_ka", "q"),
    ("aux", "split_error_db"), ("aux", "boost_db"), ("aux", "nf_hb_db"), ("aux", "phi_max_deg"),
    ("headroom", "m2_margin_v"), ("headroom", "m1_margin_v"),
    ("lna", "gain_min_db"), ("lna", "nf_max_db"),
    ("ac", "gain_min_db"), ("ac", "imbalance_max_db"), ("ac", "phase_err_max_deg"),
    ("noise", "nf_max_db"),
    ("sp", "s11_max_db"), ("sp", "k_min"), ("sp", "delta_max"),
    ("bias", "i_aux_ma"), ("bias", "i_lna_ma"), ("bias", "i_pd_ua"), ("bias", "settle_ns"),
]


def read_figures(path):
    """(bench, corner) to {figure: value} from the lines that signoff sim prints."""
    figures = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise wrdata.ReadError(f"{path}: {error}") from error
    for line in lines:
        match = re.match(r"^(\w+) (\w+): (.*)$", line)
        if not match or match.group(2) not in CORNERS:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, separator, value = item.partition("=")
            if not separator:
                raise wrdata.ReadError(f"{path}: unread figure {item!r} in {line!r}")
            values[name] = float(value)
        figures[(match.group(1), match.group(2))] = values
    return figures


def cell(value, row):
    text = f"{value:.1e}" if abs(value) < 1e-2 and value != 0 else f"{value:.4g}"
    if row is None or row.get("corners") == ["tt"]:
        return f"{text} no row"
    verdict = "met" if datasheet.margin(value, row) >= 0 else "missed"
    return f"{text} {verdict}, stretch" if row.get("stretch") else f"{text} {verdict}"


def limit(row):
    if row is None:
        return "none"
    text = datasheet.limit_text(row, "")
    return f"{text}, tt only" if row.get("corners") == ["tt"] else text


def table(figures, settings):
    by_figure = {}
    for row in settings.values():
        by_figure.setdefault(row["figure"], row)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 10 18 16 14 14 14 14", "",
             "   * - Bench", "     - Figure", "     - Limit"] + [f"     - {c}" for c in CORNERS]
    for bench, name in FIGURES:
        row = by_figure.get(f"{bench}.{name}")
        lines += [f"   * - {bench}", f"     - ``{name}``", f"     - {limit(row)}"]
        for corner in CORNERS:
            values = figures.get((bench, corner))
            if values is None or name not in values:
                raise wrdata.ReadError(f"no {name} from {bench} at {corner}")
            lines.append(f"     - {cell(values[name], row)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", nargs="?", default="build/crossings/figures.txt")
    parser.add_argument("--config", default="signoff/snapbalun.toml")
    parser.add_argument("--out", default="doc/crossings_table.rst")
    args = parser.parse_args(argv)
    lines = table(read_figures(args.figures), datasheet.rows(args.config))
    with open(args.out, "w") as target:
        target.write(f".. Written by python/snapbalun/crossings.py from {args.figures}; not edited by hand.\n\n")
        target.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "crossings")
