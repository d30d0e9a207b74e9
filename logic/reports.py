import re


class ReportError(Exception):
    pass


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches where one was expected")
    return found[0]


def figure_lines(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        name = name.strip()
        if name in figures:
            raise ReportError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReportError(f"{name}: '{value.strip()}' is not a number") from None
    return figures


def counts(text, names):
    figures = figure_lines(text)
    result = {}
    for name in names:
        if name not in figures:
            raise ReportError(f"no line '{name} = N'")
        value = figures[name]
        if value < 0 or value != int(value):
            raise ReportError(f"{name} = {value} is not a count")
        result[name] = int(value)
    return result


def worst_slack(text, kind):
    return float(single(rf"^worst slack {kind} {NUMBER}\s*$", text, f"worst {kind} slack"))


def total_power_w(text):
    row = single(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%\s*$", text, "total power")
    return float(row[3])


def design_area_um2(text):
    return float(single(rf"^Design area {NUMBER} um\^2 ", text, "design area"))


def antenna_nets(text):
    return int(single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna check"))


def drc_count(text):
    # the detailed router's format: a type line, then its sources and box
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"DRC report has {len(lines)} lines, not a whole number of violations")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if (not kind.startswith("violation type: ") or not sources.strip().startswith("srcs:")
                or not re.match(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+\s*$", box)):
            raise ReportError(f"DRC report line {index + 1} is not a violation: '{kind.strip()}'")
    return len(lines) // 3


def timing(text):
    return worst_slack(text, "max"), worst_slack(text, "min")


# corners: report of each timed corner; layout: the typical corner's report with the layout checks
def flow_figures(corners, layout, drc):
    if not corners:
        raise ReportError("no timed corner")
    slacks = [timing(text) for text in corners.values()]
    return {
        "violations": drc_count(drc) + antenna_nets(layout),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
        "area_um2": design_area_um2(layout),
        "power_uw": total_power_w(layout) * 1e6,
    }
