"""The Optuna study of one cell in SQLite: create, resume, lock, and read back.

One file per cell and mode (build/size/<cell>.db, build/size/<cell>.schematic.db). Every finished
evaluation is committed by its worker the moment it ends, so killing the loop loses at most the
evaluations that were running; ``--resume`` marks those FAIL ("interrupted") and queues their
parameters again. A study file is never deleted or overwritten here.
"""
from __future__ import annotations

import json
import os
import sqlite3
from pathlib import Path

import optuna

from sorouteloop.score.toggle import SCORE_VERSION
from sorouteloop.size.evaluate import OBJECTIVES, objectives

BUILD = Path("build/size")
SQLITE_MAGIC = b"SQLite format 3\x00"
INTERRUPTED = "interrupted (loop stopped while it ran; queued again)"

optuna.logging.set_verbosity(optuna.logging.WARNING)


class StudyError(RuntimeError):
    """The study file is missing, corrupt, in use or belongs to another search: one line says which."""


def default_path(cell: str, mode: str) -> Path:
    return BUILD / (f"{cell}.db" if mode == "layout" else f"{cell}.{mode}.db")


def url(path: Path) -> str:
    return f"sqlite:///{Path(path).resolve()}"


def study_name(cell: str, mode: str) -> str:
    return f"{cell}-{mode}"


def _check_file(path: Path) -> None:
    """A readable SQLite file with an Optuna schema; never modified here."""
    try:
        head = path.read_bytes()[:16]
    except OSError as exc:
        raise StudyError(f"study file {path} cannot be read: {exc.strerror}") from None
    if head != SQLITE_MAGIC:
        raise StudyError(f"study file {path} is not an SQLite database (corrupt?); left untouched")
    try:
        con = sqlite3.connect(f"file:{path.resolve()}?mode=ro", uri=True)
        try:
            ok = con.execute("PRAGMA quick_check").fetchone()[0]
            tables = {r[0] for r in con.execute("SELECT name FROM sqlite_master WHERE type='table'")}
        finally:
            con.close()
    except sqlite3.DatabaseError as exc:
        raise StudyError(f"study file {path} is corrupt ({exc}); left untouched") from None
    if ok != "ok":
        raise StudyError(f"study file {path} fails SQLite's integrity check ({ok}); left untouched")
    if "studies" not in tables:
        raise StudyError(f"study file {path} holds no Optuna study; left untouched")


def _pid_alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def lock(path: Path) -> Path:
    """Take the study's lock file (pid); refuse when a live loop holds it."""
    lk = Path(f"{path}.lock")
    if lk.exists():
        try:
            pid = int(lk.read_text().split()[0])
        except (ValueError, IndexError):
            pid = 0
        if pid and pid != os.getpid() and _pid_alive(pid):
            raise StudyError(f"study {path} is in use by process {pid} (lock {lk})")
    lk.write_text(f"{os.getpid()}\n")
    return lk


def unlock(lk: Path) -> None:
    try:
        if lk.read_text().split()[0] == str(os.getpid()):
            lk.unlink()
    except (OSError, IndexError):
        pass


def storage(path: Path) -> optuna.storages.RDBStorage:
    return optuna.storages.RDBStorage(url(path), engine_kwargs={"connect_args": {"timeout": 60}})


def create(path: Path, cell: str, mode: str, space_json: str, meta: dict) -> optuna.Study:
    if path.exists():
        raise StudyError(f"study {path} exists: continue it with --resume, or name another with --study")
    path.parent.mkdir(parents=True, exist_ok=True)
    st = optuna.create_study(storage=storage(path), study_name=study_name(cell, mode),
                             directions=list(objectives(cell).values()))
    meta = {"objectives": json.dumps(list(objectives(cell))), **meta}
    for k, v in {"cell": cell, "mode": mode, "space": space_json, "score_version": SCORE_VERSION, **meta}.items():
        st.set_user_attr(k, v)
    return st


def open_existing(path: Path, cell: str, mode: str, space_json: str | None = None) -> optuna.Study:
    if not path.exists():
        raise StudyError(f"no study {path} to resume (start one without --resume)")
    _check_file(path)
    try:
        st = optuna.load_study(study_name=study_name(cell, mode), storage=storage(path))
    except KeyError:
        raise StudyError(f"study file {path} holds no study '{study_name(cell, mode)}' "
                         "(another cell or mode?)") from None
    except Exception as exc:  # sqlalchemy errors of a damaged file
        raise StudyError(f"study file {path} cannot be opened ({type(exc).__name__}); left untouched") from None
    version = st.user_attrs.get("score_version", 1)
    if space_json is not None and version != SCORE_VERSION:
        raise StudyError(f"study {path} was scored with score version {version}, this code is version "
                         f"{SCORE_VERSION}; start a new study with --study PATH")
    stored = st.user_attrs.get("space")
    if space_json is not None and stored != space_json:
        raise StudyError(f"search space differs from the one study {path} began with "
                         f"({stored}); start a new study with --study PATH")
    return st


def requeue_interrupted(st: optuna.Study) -> int:
    """Trials left RUNNING by a stopped loop -> FAIL ('interrupted'), their parameters queued again."""
    stor = st._storage  # the RDBStorage the study was opened with
    n = 0
    for t in st.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        stor.set_trial_user_attr(t._trial_id, "failure", INTERRUPTED)
        stor.set_trial_user_attr(t._trial_id, "failure_stage", "interrupted")
        stor.set_trial_state_values(t._trial_id, optuna.trial.TrialState.FAIL)
        if t.params:
            st.enqueue_trial(t.params, skip_if_exists=False)
        n += 1
    return n


def counts(st: optuna.Study) -> dict[str, int]:
    """done (finished evaluations, failures included), failed, infeasible, running, queued."""
    S = optuna.trial.TrialState
    c = {"done": 0, "failed": 0, "infeasible": 0, "running": 0, "queued": 0}
    for t in st.get_trials(deepcopy=False):
        if t.state == S.COMPLETE:
            c["done"] += 1
            c["infeasible"] += t.user_attrs.get("slow_margin_v", 0) < 0
        elif t.state == S.FAIL and t.user_attrs.get("failure_stage") != "interrupted":
            c["done"] += 1
            c["failed"] += 1
        elif t.state == S.RUNNING:
            c["running"] += 1
        elif t.state == S.WAITING:
            c["queued"] += 1
    return c


def names(st: optuna.Study) -> list[str]:
    """The study's objective names, in Optuna's order."""
    return json.loads(st.user_attrs.get("objectives", "null")) or list(OBJECTIVES)


def values(st: optuna.Study, t: optuna.trial.FrozenTrial) -> dict[str, float]:
    return dict(zip(names(st), t.values))


def completed(st: optuna.Study, feasible_only: bool = True) -> list[optuna.trial.FrozenTrial]:
    out = [t for t in st.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))]
    return [t for t in out if t.user_attrs.get("slow_margin_v", -1) >= 0] if feasible_only else out


def meta_json(**kw) -> dict:
    return {k: json.dumps(v) if not isinstance(v, str) else v for k, v in kw.items()}
