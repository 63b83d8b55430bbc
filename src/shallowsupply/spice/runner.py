import hashlib
import json
import math
import os
import queue
import re
import signal
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.IGNORECASE)
FIELD = re.compile(r"\{([a-z_][a-z0-9_]*)\}")

# a run ended by one of these signals is neither a result nor a failure of its deck
ENDING = {signal.SIGINT, signal.SIGTERM, signal.SIGHUP, signal.SIGQUIT, signal.SIGKILL}

ERROR_LINE = re.compile(r"^(error\b|doanalyses:)", re.IGNORECASE)
ABANDONED = re.compile(r"^doanalyses:", re.IGNORECASE)
CLOSING = re.compile(r"^error: (incomplete or empty netlist|fatal error in ngspice)", re.IGNORECASE)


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
    """A run that gave no result. checked is set where ngspice finished and the job's check refused the result."""
    label: str
    reason: str
    log: Path
    checked: bool = False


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
    """Cache key of a job: its deck, the ngspice version, the start-up file and the contents of its input
    files. The inputs' paths are taken out of the deck, so that a copy of the build folder elsewhere keeps its cache."""
    deck = job.deck
    names = {(str(form), index) for index, path in enumerate(job.inputs) for form in (path, Path(path).resolve())}
    for name, index in sorted(names, key=lambda pair: -len(pair[0])):
        deck = deck.replace(name, f"{{input {index}}}")
    text = deck + "\n" + ngspice_version() + "\n" + spiceinit() + "\n" + "\n".join(digest(path) for path in job.inputs)
    return hashlib.sha256(text.encode()).hexdigest()


def entry_digest(name, result):
    """Digest that a cache entry keeps of its result, tied to the key it is stored under."""
    return hashlib.sha256((name + "\n" + json.dumps(result, sort_keys=True)).encode()).hexdigest()


def parse(text):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def last_error(text):
    """The last line of an ngspice log that reports an error, up to the line where ngspice abandons an analysis
    and leaving out its closing complaint of an empty netlist; a line ending in a colon takes the next line with
    it. None where no line reports an error."""
    lines = [" ".join(line.split()) for line in text.splitlines()]

    # after an abandoned analysis every measure and vector fails too, and those lines never name the cause
    end = next((index for index, line in enumerate(lines) if ABANDONED.match(line)), len(lines) - 1)
    found = [index for index, line in enumerate(lines[:end + 1]) if ERROR_LINE.match(line)]
    if not found:
        return None
    causes = [index for index in found if not CLOSING.match(lines[index])]
    index = (causes or found)[-1]
    line = lines[index]
    if line.endswith(":"):
        line = " ".join([line] + [following for following in lines[index + 1:] if following][:1])
    return line


def spiceinit():
    return f"set ngbehavior=hs\nset num_threads=1\nosdi {kit.osdi()}\n"


def _spiceinit(folder):
    (folder / ".spiceinit").write_text(spiceinit())


class Runner:
    def __init__(self, build="build", workers=None, progress=True):
        self.build = Path(build)
        self.workers = max(1, workers or os.cpu_count() or 1)
        self.cache = self.build / "cache"
        self.progress = progress
        self.cache.mkdir(parents=True, exist_ok=True)

        # run folders of this runner alone, so that no other process on the build folder writes its decks
        (self.build / "runs").mkdir(exist_ok=True)
        self.runs = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=self.build / "runs"))
        self.folders = queue.Queue()
        for index in range(self.workers):
            folder = self.runs / f"w{index}"
            folder.mkdir()
            _spiceinit(folder)
            self.folders.put(folder)
        self.lock = threading.Lock()
        self.live = set()
        self.made = 0
        self.hits = 0

    @property
    def done(self):
        return self.made + self.hits

    def _entry(self, name):
        return self.cache / name[:2] / f"{name}.json"

    def _cached(self, name, job):
        path = self._entry(name)
        if not path.is_file():
            return None
        result, reason = self._read(path, name, job)
        if reason is None:
            return result
        with self.lock:
            lead = "\n" if self.progress and self.done else ""
            print(f"{lead}shallowsupply: cache entry {path} {reason}; removed, the job runs again", file=sys.stderr, flush=True)
        path.unlink(missing_ok=True)
        return None

    @staticmethod
    def _read(path, name, job):
        """The stored result, or None and the reason why the entry is not taken."""
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            return None, f"cannot be read as text ({error})"
        if not text:
            return None, "is empty"
        try:
            entry = json.loads(text)
        except ValueError as error:
            return None, f"does not parse ({error})"
        if not isinstance(entry, dict):
            return None, "is not a JSON object"
        if "digest" not in entry or "result" not in entry:
            return None, "has no digest or no result (an entry of the older format)"
        if set(entry) != {"digest", "result"} or not isinstance(entry["result"], dict):
            return None, "holds more than a digest and a result"
        result = entry["result"]
        if not all(isinstance(value, float) and math.isfinite(value) for value in result.values()):
            return None, "holds a value that is not a finite number"
        if entry["digest"] != entry_digest(name, result):
            return None, "does not match its digest"
        missing = [measure for measure in job.expect if measure not in result]
        if missing:
            return None, f"lacks measures {', '.join(missing[:6])}"
        if job.check:
            reason = job.check(result)
            if reason:
                return None, f"fails the check of {job.label} ({reason})"
        return result, None

    def _store(self, name, result):
        path = self._entry(name)
        path.parent.mkdir(exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps({"digest": entry_digest(name, result), "result": result}, sort_keys=True))
        os.replace(partial, path)

    def _show(self):
        if self.progress:
            print(f"\r  ngspice runs: {self.made} new, {self.hits} from the cache", end="", file=sys.stderr, flush=True)

    def _ngspice(self, job, folder, stop):
        (folder / "deck.sp").write_text(job.deck)

        # started under the lock that _stop holds, so that no run starts after the others were ended; each run
        # is one thread, because the workers already fill the CPUs
        with self.lock:
            if stop.is_set():
                raise RunError(f"{job.label}: not started, the runs were stopped")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
            self.live.add(process)
        try:
            stdout, stderr = process.communicate()
        finally:
            with self.lock:
                self.live.discard(process)
        if process.returncode < 0 and -process.returncode in ENDING:
            raise RunError(f"{job.label}: ngspice ended by {signal.Signals(-process.returncode).name}")
        return process.returncode, stdout, stderr

    def _one(self, job, stop):
        name = key(job)
        result = self._cached(name, job)
        if result is not None:
            with self.lock:
                self.hits += 1
                self._show()
            return result
        folder = self.folders.get()
        try:
            code, stdout, stderr = self._ngspice(job, folder, stop)
            text = stdout + stderr
            (folder / "run.log").write_text(text)
        finally:
            self.folders.put(folder)
        with self.lock:
            self.made += 1
            self._show()
        kept = self.build / "failed" / f"{name[:16]}.log"
        if code != 0:
            line = last_error(text)
            reason = f'ngspice exited {code}, last error "{line}"' if line else f"ngspice exited {code}"
            return self._fail(job, reason, text, kept)
        result = parse(stdout)
        missing = [measure for measure in job.expect if measure not in result]
        if missing:
            return self._fail(job, f"measures not found: {', '.join(missing[:6])}", text, kept)
        if job.check:
            reason = job.check(result)
            if reason:
                return self._fail(job, reason, text, kept, checked=True)
        self._store(name, result)
        return result

    def _fail(self, job, reason, text, kept, checked=False):
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(job.deck + "\n* ---- log ----\n" + text)
        return Failure(job.label, reason, kept, checked)

    def _stop(self, stop):
        with self.lock:
            stop.set()
            for process in self.live:
                process.kill()

    def run(self, jobs):
        jobs = list(jobs)
        if not jobs:
            return []
        before = self.done
        stop = threading.Event()
        pool = ThreadPoolExecutor(self.workers)
        try:
            futures = [pool.submit(self._one, job, stop) for job in jobs]
            return [future.result() for future in futures]
        except BaseException:
            # end the workers' ngspice runs here, because a signal sent to this process alone never reaches them
            self._stop(stop)
            raise
        finally:
            pool.shutdown(cancel_futures=True)
            if self.progress and self.done != before:
                print(file=sys.stderr)

    def run_all(self, jobs):
        results = self.run(jobs)
        failed = [result for result in results if isinstance(result, Failure)]
        if failed:
            first = failed[0]
            raise RunError(f"{first.label}: {first.reason} (deck and log in {first.log}); {len(failed)} run(s) failed")
        return results
