"""ngspice batch runner."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import time

KIT = "ihp-sg13g2"

# At most this many ngspice runs at once, one thread each
WORKERS = 3
TIMEOUT_S = 300

# Log lines that mean a run went wrong even though ngspice exits with 0
FAILURE_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (model|subckt|parameter)", re.IGNORECASE),
]


GMIN_FAILED = re.compile(r"gmin stepping failed", re.IGNORECASE)
STEPPING_COMPLETED = re.compile(r"(gmin|source) stepping (completed|succeeded)", re.IGNORECASE)


class NgspiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit models cannot be found")
    path = pathlib.Path(root) / KIT
    if not path.is_dir():
        raise NgspiceError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def prepare_folder(folder):
    """Create a run folder holding the kit's .spiceinit, set to one thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise NgspiceError(f"{source} is missing")
    text = source.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return folder


def run(deck, name, folder, timeout=TIMEOUT_S):
    """Run one deck in batch mode and return its log text and run time in seconds."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    start = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{name}: ngspice ran longer than {timeout} s") from None
    elapsed = time.monotonic() - start

    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(name, log, log_path)
    return log, elapsed


def check_log(name, log, log_path):
    """Raise NgspiceError on any log line that means the run went wrong."""
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise NgspiceError(f"{name}: {line.strip()} (see {log_path})")
    # gmin stepping may fail on the way to an operating point that source stepping then finds
    if GMIN_FAILED.search(log) and not STEPPING_COMPLETED.search(log):
        raise NgspiceError(f"{name}: gmin stepping failed and no other stepping completed (see {log_path})")


def run_many(jobs, workers=WORKERS, timeout=TIMEOUT_S):
    """Run (name, deck, folder) jobs side by side; return {name: run time in seconds}."""
    times = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        futures = {pool.submit(run, deck, name, folder, timeout): name for name, deck, folder in jobs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            _, elapsed = future.result()
            times[name] = elapsed
            print(f"ngspice: {name} done in {elapsed:.1f} s", flush=True)
    return times
