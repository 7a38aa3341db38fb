"""CPU time of each bench and layout check of the signoff configurations.

The time comes from os.wait4, so it holds every process below a job however many jobs run at once.
"""

import argparse
import os
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]


class TableError(Exception):
    pass


@dataclass
class Job:
    config: str
    item: str
    command: list
    cpu: float = 0.0
    wall: float = 0.0
    status: int = -1
    exclusive: str = ""
    started: float = field(default=0.0, repr=False)


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error


def read_config(path):
    config = load(path)
    kind = config.get("kind")
    for included in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        kind = kind or load(ROOT / included).get("kind")
    benches = [bench.get("name") for bench in config.get("bench", [])]
    if not benches or not all(isinstance(name, str) and name for name in benches):
        raise TableError(f"{path}: no named [[bench]]")
    # only the analog kind signs off its own layout; a models configuration simulates it
    drawn = kind == "analog" and any("layout" in cell for cell in config.get("cell", []))
    return benches, drawn


def jobs_for(path, cores, out):
    benches, drawn = read_config(path)
    name = Path(path).stem
    jobs = [Job(name, bench, ["signoff", "sim", "-j", str(cores), str(path), bench,
                              "--out", str(Path(out) / name / bench)]) for bench in benches]
    # the faults are left out, since signoff run --only faults first runs every row without a fault;
    # signoff run empties build/signoff/NAME first, so one configuration's runs take turns
    if drawn:
        jobs.append(Job(name, "drc lvs pex", ["signoff", "run", str(path), "--only", "drc,lvs,pex"], exclusive=name))
    return jobs


def chosen(jobs, items):
    if not items:
        return jobs
    names = items.split(",")
    unknown = set(names) - {job.item for job in jobs}
    if unknown:
        raise TableError(f"no bench or check named {', '.join(sorted(unknown))}")
    return [job for job in jobs if job.item in names]


def run(jobs, parallel, log_dir):
    """Runs the jobs, at most `parallel` at once, and fills in each one's CPU, wall time and status."""
    waiting = list(jobs)
    running = {}
    Path(log_dir).mkdir(parents=True, exist_ok=True)
    while waiting or running:
        busy = {job.exclusive for job, _ in running.values() if job.exclusive}
        ready = [job for job in waiting if not job.exclusive or job.exclusive not in busy]
        while ready and len(running) < parallel:
            job = ready.pop(0)
            waiting.remove(job)
            if job.exclusive:
                busy.add(job.exclusive)
                ready = [other for other in ready if not other.exclusive or other.exclusive not in busy]
            log = open(Path(log_dir) / f"{job.config}.{job.item.replace(' ', '_')}.log", "w")
            job.started = time.monotonic()
            process = subprocess.Popen(job.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            log.close()
            running[process.pid] = (job, process)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        job, process = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        job.status = process.returncode
        job.wall = time.monotonic() - job.started
        job.cpu = usage.ru_utime + usage.ru_stime
        print(f"cpu_table: {job.config} {job.item}: {job.cpu:.1f} s CPU, {job.wall:.1f} s, exit {job.status}",
              file=sys.stderr, flush=True)
    return jobs


def table(jobs):
    lines = ["| Configuration | Bench or check | CPU (min) | Wall (min) | Exit |", "|---|---|---:|---:|---:|"]
    for job in sorted(jobs, key=lambda job: (-job.cpu, job.config, job.item)):
        lines.append(f"| {job.config} | {job.item} | {job.cpu / 60:.1f} | {job.wall / 60:.1f} | {job.status} |")
    total = sum(job.cpu for job in jobs)
    lines.append(f"| all | | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--cores", type=int, default=2, help="signoff sim -j for each bench")
    parser.add_argument("--parallel", type=int, default=3, help="jobs at once")
    parser.add_argument("--out", default="build/cpu")
    parser.add_argument("--items", help="comma-separated benches or checks to run, all by default")
    arguments = parser.parse_args(argv)
    try:
        jobs = [job for path in arguments.configs for job in jobs_for(path, arguments.cores, arguments.out)]
        jobs.append(Job("tests", "pytest", [sys.executable, "-m", "pytest", "-q", "tests"]))
        jobs = chosen(jobs, arguments.items)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    run(jobs, arguments.parallel, Path(arguments.out) / "logs")
    print(table(jobs))
    failed = [f"{job.config} {job.item}" for job in jobs if job.status != 0]
    if failed:
        print(f"cpu_table: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
