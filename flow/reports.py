"""Flow report readers"""

import re
from pathlib import Path

STA_KEYS = ("period_ns", "setup_slack_ns", "hold_slack_ns",
            "derate_late", "derate_early", "unrouted_nets")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def sta_figures(text, corner):
    """Figures of the section that sta.tcl prints for one corner"""
    match = re.search(rf"^== sta {re.escape(corner)} ==$(.*?)^== end sta ==$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"no complete sta section for {corner}")
    figures = {}
    for line in match.group(1).strip().splitlines():
        parsed = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", line)
        if not parsed:
            raise ReportError(f"sta {corner}: unparsed line {line!r}")
        figures[parsed.group(1)] = float(parsed.group(2))
    missing = [key for key in STA_KEYS if key not in figures]
    if missing:
        raise ReportError(f"sta {corner}: missing {', '.join(missing)}")
    return figures


def scale_spef(text, resistance, capacitance):
    """SPEF text with every resistance and capacitance scaled, and its net count"""
    if not text.lstrip().startswith("*SPEF"):
        raise ReportError("spef: no *SPEF header")
    nets = 0
    section = "header"
    lines = []

    def scaled(parts, factor):
        try:
            value = float(parts[-1])
        except ValueError:
            raise ReportError(f"spef: unparsed value in {' '.join(parts)!r}") from None
        return " ".join(parts[:-1] + [f"{value * factor:.6g}"])

    # Copy the header, name map and ports, and scale each net
    for line in text.splitlines():
        parts = line.split()
        keyword = parts[0] if parts else ""
        if not parts:
            lines.append(line)
        elif keyword == "*D_NET":
            if section not in ("header", "*END") or len(parts) != 3:
                raise ReportError(f"spef: unparsed line {line!r}")
            section = keyword
            nets += 1
            lines.append(scaled(parts, capacitance))
        elif section == "header":
            lines.append(line)
        elif keyword in ("*CONN", "*CAP", "*RES", "*END") and section != "*END":
            section = keyword
            lines.append(line)
        elif section == "*CONN" and keyword in ("*I", "*P"):
            lines.append(line)
        elif section == "*CAP" and len(parts) in (3, 4) and parts[0].isdigit():
            lines.append(scaled(parts, capacitance))
        elif section == "*RES" and len(parts) == 4 and parts[0].isdigit():
            lines.append(scaled(parts, resistance))
        else:
            raise ReportError(f"spef: unparsed line {line!r}")
    if nets == 0:
        raise ReportError("spef: no nets")
    if section != "*END":
        raise ReportError("spef: the last net has no *END")
    return "\n".join(lines) + "\n", nets


def route_violations(log_text, drc_text):
    """Violations left by the detailed router

    The last count in the route log must agree with the entries of the
    router's DRC report, which is empty when there are none.
    """
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise ReportError("route log: no violation count")
    logged = int(counts[-1])
    entries = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if re.match(r"\s*violation type: \S", line):
            entries += 1
        elif not re.match(r"\s+(srcs:|bbox = )", line):
            raise ReportError(f"drc report: unparsed line {line!r}")
    if entries != logged:
        raise ReportError(f"drc report has {entries} entries, route log says {logged}")
    return logged


def antenna_violations(log_text):
    """Nets that break the antenna rule in the router's last check"""
    counts = re.findall(r"Found (\d+) net violations", log_text)
    if not counts:
        raise ReportError("route log: no antenna check")
    return int(counts[-1])


def flow_figures(sta, drc, antenna):
    """Sign-off figures from both corners and the route counts"""
    slow, fast = sta["slow"], sta["fast"]
    derate = min(figures["derate_late"] - 1.0 for figures in (slow, fast))
    derate = min([derate] + [1.0 - figures["derate_early"] for figures in (slow, fast)])
    return {
        "period_ns": max(slow["period_ns"], fast["period_ns"]),
        "derate_pct": round(100.0 * derate, 2),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "violations": drc + antenna + int(max(slow["unrouted_nets"], fast["unrouted_nets"])),
    }
