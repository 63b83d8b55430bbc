import hashlib
import json
import os
import queue
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.IGNORECASE)
FIELD = re.compile(r"\{([a-z_][a-z0-9_]*)\}")


class RunError(Exception):
    pass


@dataclass
class Job:
    label: str
    deck: str
    inputs: tuple = ()
    expect: tuple = ()
    check: object = None
    meta: dict = field(default_factory=dict)


@dataclass
class Failure:
    label: str
    reason: str
    log: Path


def render(template, **values):
    text = (DECKS / template).read_text()
    missing = sorted({name for name in FIELD.findall(text)} - set(values))
    if missing:
        raise RunError(f"deck {template} needs {', '.join(missing)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    version = re.search(r"ngspice-\S+", text)
    if not version:
        raise RunError("ngspice -v printed no version")
    return version.group(0)


@lru_cache(maxsize=None)
def _digest(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest(path):
    status = Path(path).stat()
    return _digest(str(path), (status.st_mtime_ns, status.st_size))


def key(job):
    """Cache key of a job: its deck, the ngspice version and the contents of its input files. The inputs'
    paths are taken out of the deck, so that a copy of the build folder elsewhere keeps its cache."""
    deck = job.deck
    names = {(str(form), index) for index, path in enumerate(job.inputs) for form in (path, Path(path).resolve())}
    for name, index in sorted(names, key=lambda pair: -len(pair[0])):
        deck = deck.replace(name, f"{{input {index}}}")
    text = deck + "\n" + ngspice_version() + "\n" + "\n".join(digest(path) for path in job.inputs)
    return hashlib.sha256(text.encode()).hexdigest()


def parse(text):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def _spiceinit(folder):
    (folder / ".spiceinit").write_text(f"set ngbehavior=hs\nset num_threads=1\nosdi {kit.osdi()}\n")


class Runner:
    def __init__(self, build="build", workers=None, progress=True):
        self.build = Path(build)
        self.workers = max(1, workers or os.cpu_count() or 1)
        self.cache = self.build / "cache"
        self.progress = progress
        self.cache.mkdir(parents=True, exist_ok=True)
        self.folders = queue.Queue()
        for index in range(self.workers):
            folder = self.build / "runs" / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            _spiceinit(folder)
            self.folders.put(folder)
        self.lock = threading.Lock()
        self.done = 0

    def _cached(self, digest):
        path = self.cache / digest[:2] / f"{digest}.json"
        if path.is_file():
            return json.loads(path.read_text())
        return None

    def _store(self, digest, result):
        path = self.cache / digest[:2] / f"{digest}.json"
        path.parent.mkdir(exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps(result, sort_keys=True))
        os.replace(partial, path)

    def _one(self, job):
        digest = key(job)
        result = self._cached(digest)
        if result is not None:
            return result
        folder = self.folders.get()
        try:
            deck = folder / "deck.sp"
            log = folder / "run.log"
            deck.write_text(job.deck)
            completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            text = completed.stdout + completed.stderr
            log.write_text(text)
            kept = self.build / "failed" / f"{digest[:16]}.log"
            if completed.returncode != 0:
                return self._fail(job, f"ngspice exited {completed.returncode}", text, kept)
            result = parse(completed.stdout)
            missing = [name for name in job.expect if name not in result]
            if missing:
                return self._fail(job, f"measures not found: {', '.join(missing[:6])}", text, kept)
            if job.check:
                reason = job.check(result)
                if reason:
                    return self._fail(job, reason, text, kept)
            self._store(digest, result)
            return result
        finally:
            self.folders.put(folder)
            with self.lock:
                self.done += 1
                if self.progress:
                    print(f"\r  ngspice runs done: {self.done}", end="", file=sys.stderr, flush=True)

    def _fail(self, job, reason, text, kept):
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(job.deck + "\n* ---- log ----\n" + text)
        return Failure(job.label, reason, kept)

    def run(self, jobs):
        jobs = list(jobs)
        if not jobs:
            return []
        with ThreadPoolExecutor(self.workers) as pool:
            results = list(pool.map(self._one, jobs))
        if self.progress:
            print(file=sys.stderr)
        return results

    def run_all(self, jobs):
        results = self.run(jobs)
        failed = [result for result in results if isinstance(result, Failure)]
        if failed:
            first = failed[0]
            raise RunError(f"{first.label}: {first.reason} (deck and log in {first.log}); {len(failed)} run(s) failed")
        return results
