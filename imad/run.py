import json
import subprocess
import time
import tomllib
from datetime import datetime, timezone

from imad.kit import open_kit
from imad.paths import BUILD, DATA, ROOT


class BudgetError(Exception):
    pass


def _command_output(command):
    try:
        process = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return "not installed"
    lines = (process.stdout + process.stderr).strip().splitlines()
    return next((line.strip("* ").strip() for line in lines if line.strip("* ").strip()), "")


def tool_versions():
    return {
        "ngspice": _command_output(["ngspice", "-v"]).replace("** ", ""),
        "sta": _command_output(["sta", "-version"]),
        "yosys": _command_output(["yosys", "-V"]),
    }


def commit():
    process = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True)
    if process.returncode != 0:
        return "none"
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    return process.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def budget(name):
    table = tomllib.loads((DATA / "budget.toml").read_text())
    if name not in table:
        raise BudgetError(f"data/budget.toml has no budget {name!r}")
    return int(table[name])


class Run:
    def __init__(self, command, corners, cells, budget_name=None, kit=None):
        self.id = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
        self.folder = BUILD / "runs" / self.id
        while self.folder.exists():
            time.sleep(1)
            self.id = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
            self.folder = BUILD / "runs" / self.id
        self.folder.mkdir(parents=True)
        self.kit = kit or open_kit()
        self.limit = budget(budget_name) if budget_name else None
        self.steps = {}
        self.started = time.time()
        self.manifest = {
            "run": self.id,
            "command": command,
            "commit": commit(),
            "corners": list(corners),
            "cells": list(cells),
            "tools": tool_versions(),
            "kit": self.kit.version(),
            "seeds": {},
            "transient_budget": self.limit,
            "steps": self.steps,
        }
        self.write()

    @property
    def transients(self):
        return sum(step["transients"] for step in self.steps.values())

    def account(self, label, results):
        step = self.steps.setdefault(label, {"decks": 0, "transients": 0, "cpu_seconds": 0.0})
        step["decks"] += len(results)
        step["transients"] += sum(result.transients for result in results)
        step["cpu_seconds"] = round(step["cpu_seconds"] + sum(result.cpu_seconds for result in results), 2)
        # transients and ngspice CPU of each cell, the cost table that chooses the CI set
        cells = step.setdefault("cells", {})
        for result in results:
            cell = cells.setdefault(result.tags.get("cell", "no cell"), {"transients": 0, "cpu_seconds": 0.0})
            cell["transients"] += result.transients
            cell["cpu_seconds"] = round(cell["cpu_seconds"] + result.cpu_seconds, 2)
        self.write()
        if self.limit is not None and self.transients > self.limit:
            raise BudgetError(f"run {self.id}: {self.transients} transients, past the budget of {self.limit}")

    def write(self, **extra):
        self.manifest.update(extra)
        self.manifest["transients"] = self.transients
        self.manifest["wall_seconds"] = round(time.time() - self.started, 1)
        (self.folder / "manifest.json").write_text(json.dumps(self.manifest, indent=2) + "\n")

    def close(self):
        self.write()
        (BUILD / "runs" / "last").write_text(self.id + "\n")
        print(f"run {self.id}: {self.transients} transients, "
              f"{sum(step['cpu_seconds'] for step in self.steps.values()):.0f} s ngspice CPU", flush=True)
