"""Build and work folders that no two jobs share (pytest beside `chimla compare`, two pytest workers, ...).

A layout is built into <root>/.<key>-p<pid>/ (key: sha256 of everything the drawing depends on), completed there
(GDS, JSON side file) and then renamed to <root>/<key>/ in one step; a job that loses that race to another build
of the same key checks that its GDS is byte-identical and drops its copy. A <root>/<key>/ folder therefore only
ever holds finished files and is only added to by an atomic rename of a finished file (the PEX netlist).
Sign-off tools and planted faults never write there: each tool run copies the GDS it reads into a folder
p<pid>/ beside it (unless the GDS already lies under this process's p<pid>/) and writes its reports, netlists and
logs there.
"""
import hashlib
import json
import os
import shutil
from pathlib import Path

from ..errors import ChimlaError


def key(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p if isinstance(p, bytes) else str(p).encode())
        h.update(b"\0")
    return h.hexdigest()[:16]


def file_sha(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _tag() -> str:
    return f"p{os.getpid()}"


def staging(root: Path, k: str) -> Path:
    tmp = Path(root) / f".{k}-{_tag()}"
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    return tmp


def _repath(x, old: str, new: str):
    if isinstance(x, str):
        return new + x[len(old):] if x.startswith(old) else x
    if isinstance(x, dict):
        return {k: _repath(v, old, new) for k, v in x.items()}
    if isinstance(x, list):
        return [_repath(v, old, new) for v in x]
    return x


def publish(tmp: Path, final: Path, info: dict, json_name: str, what: str) -> dict:
    """Move the finished folder tmp to final; info's paths into tmp are rewritten to final. info["gds_sha256"]
    must agree with the folder another job published first."""
    text = json.dumps(_repath(info, str(tmp), str(final)), indent=1)
    (tmp / json_name).write_text(text)
    try:
        os.rename(tmp, final)
        return json.loads(text)
    except OSError:
        if not (final / json_name).is_file():
            raise
    shutil.rmtree(tmp, ignore_errors=True)
    theirs = json.loads((final / json_name).read_text())
    if theirs.get("gds_sha256") != info.get("gds_sha256"):
        raise ChimlaError(f"layout {what}: two builds of the same netlist and generator gave different GDS "
                          f"({final})")
    return theirs


def cached(final: Path, json_name: str, *files: str) -> dict | None:
    js = Path(final) / json_name
    if not js.is_file():
        return None
    info = json.loads(js.read_text())
    return info if all(Path(info[f]).is_file() for f in files) else None


def workdir(under: Path) -> Path:
    """under/p<pid>/; the folders of processes that have ended are removed on the way."""
    under = Path(under)
    for old in under.glob("p[0-9]*"):
        if old.name != _tag() and old.name[1:].isdigit() and not _alive(int(old.name[1:])):
            shutil.rmtree(old, ignore_errors=True)
    d = under / _tag()
    d.mkdir(parents=True, exist_ok=True)
    return d


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def own(path: Path, step: str, cell: str) -> Path:
    """`path` where this process may write beside it: as it is when it already lies under this process's
    p<pid>/ folder, else a copy in <its folder>/p<pid>/."""
    path = Path(path)
    if not path.is_file():
        raise ChimlaError(f"{step} {cell}: {path} is missing")
    if _tag() in path.parent.parts:
        return path
    dst = workdir(path.parent) / path.name
    shutil.copyfile(path, dst)
    return dst


def put(src: Path, dst: Path) -> Path:
    """Copy a finished file into a published folder under its final name in one step."""
    part = dst.with_name(f".{dst.name}.{_tag()}")
    shutil.copyfile(src, part)
    os.replace(part, dst)
    return dst
