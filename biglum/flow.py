"""Runs the stock OpenROAD flow on biglum_cal and prints its violations and its worst slacks at the slow and fast corners."""
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from biglum.bench import main_guard

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
TOOLS = ["make", "yosys", "openroad", "klayout"]
CORNERS = ["slow", "fast"]
STAGE = Path("ihp-sg13g2/biglum_cal/base")
CORNER_LIBERTY = {"SLOW_LIB_FILES": "sg13g2_stdcell_slow_1p08V_125C.lib",
                  "FAST_LIB_FILES": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class FlowError(RuntimeError):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}")


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: no count under {key}")
    return value


def router_violations(path):
    """Violations left by the detailed router, and nets that still break the antenna rule."""
    metrics = read_json(path)
    return (count(metrics, "detailedroute__route__drc_errors", path)
            + count(metrics, "detailedroute__antenna__violating__nets", path))


def drc_violations(path):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing")
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a complete report: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} has no item list")
    return len(items.findall("item"))


def worst_slacks(path):
    """Worst setup and hold slack over both corners, from the lines 'CORNER max|min SLACK'."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing")
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("max", "min"):
            raise FlowError(f"{path}: unreadable line '{line}'")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}: unreadable slack in '{line}'")
        # the timer gives a huge slack where no path is constrained
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowError(f"{path}: no constrained path in '{line}'")
        found[fields[0], fields[1]] = slack
    missing = [f"{corner} {side}" for corner in CORNERS for side in ("max", "min") if (corner, side) not in found]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return (min(found[corner, "max"] for corner in CORNERS),
            min(found[corner, "min"] for corner in CORNERS))


def cell_figures(path):
    """Standard cells without fillers, and their area (um2), from the final report."""
    final = read_json(path)
    cells = count(final, "finish__design__instance__count__stdcell", path)
    area = final.get("finish__design__instance__area__stdcell")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise FlowError(f"{path}: no cell area under finish__design__instance__area__stdcell")
    return cells, float(area)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file() or not (home / "platforms/ihp-sg13g2").is_dir():
        raise FlowError(f"{home} holds no OpenROAD flow scripts with the ihp-sg13g2 platform")
    return home


def run(command, work, log_name, environment):
    log = work / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"'{' '.join(map(str, command))}' failed with status {result.returncode}; see {log}")


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    home = flow_home()
    platform = home / "platforms/ihp-sg13g2"

    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")

    # synthesis to the routed and filled layout
    run(["make", "-f", home / "Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=2"], work, "flow.log", environment)
    results = work / "results" / STAGE
    logs = work / "logs" / STAGE

    # the platform's DRC deck without its density rules, which are met only by the filled chip
    drc_report = work / "drc.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", platform / "drc/sg13g2_minimal.lydrc"],
        work, "drc.log", environment)

    # both corners on the routed layout, with the extraction of the final report
    slacks = work / "slacks.txt"
    timing_environment = dict(environment, BIGLUM_ODB=str(results / "6_final.odb"),
                              BIGLUM_SPEF=str(results / "6_final.spef"), BIGLUM_SDC=str(FLOW_DIR / "constraint.sdc"),
                              BIGLUM_SLACKS=str(slacks))
    for name, liberty in CORNER_LIBERTY.items():
        timing_environment[name] = str(platform / "lib" / liberty)
    run(["openroad", "-exit", "-no_init", "-threads", "2", FLOW_DIR / "timing.tcl"], work, "timing.log",
        timing_environment)

    violations = router_violations(logs / "5_2_route.json") + drc_violations(drc_report)
    setup, hold = worst_slacks(slacks)
    cells, area = cell_figures(logs / "6_report.json")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {used.ru_utime + used.ru_stime:.0f} s of CPU, in {work}", file=sys.stderr)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cell_count = {cells}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main_guard(main)
