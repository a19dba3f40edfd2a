# ==============================================================================
# magic.py    Tcl script runner for Magic in batch
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

from amaxon import AmaxonError
from amaxon import kit


class MagicError(AmaxonError):
    """A Magic run that failed, hung, complained or left an output out."""


# Magic reports most command errors on the console and carries on, so the
# log is read for them as well as the exit status.
ERROR_LINES = re.compile(
    r"^(amaxon:|Error|Unrecognized|Usage:|Cannot|Can't|Unknown)"
    r"|couldn't be read"
    r"|is not one of"
    r"|No such file"
    r"|invalid command name",
    re.IGNORECASE)

# A hang guard only: a neuron takes Magic well under a minute
TIMEOUT = 1800


def wrap(script):
    """The script in a catch that turns any Tcl error into exit status 1."""
    return ("if {[catch {\n"
            f"{script}\n"
            "} message]} {\n"
            "    puts stderr \"amaxon: $message\"\n"
            "    exit 1\n"
            "}\n"
            "quit -noprompt\n")


def error_lines(log):
    return [line for line in log.splitlines() if ERROR_LINES.search(line)]


def run(script, folder, workdir, outputs=(), timeout=TIMEOUT):
    """Run a Tcl script in Magic with the kit's start-up file.

    The script and the log go to folder, and Magic works in workdir,
    where plain `save` commands write their cells. Every path in outputs
    is removed first and must exist afterwards.
    """
    executable = shutil.which("magic")
    if executable is None:
        raise MagicError("magic is not on the PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    for output in outputs:
        Path(output).unlink(missing_ok=True)

    script_path = folder / "run.tcl"
    log_path    = folder / "magic.log"
    script_path.write_text(wrap(script))

    command = [executable, "-dnull", "-noconsole",
               "-rcfile", str(kit.magic_rcfile()), str(script_path.resolve())]
    try:
        completed = subprocess.run(command, cwd=workdir,
                                   stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT,
                                   text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        # The partial output of a timed-out run comes back as bytes
        log_path.write_bytes(expired.output or b"")
        raise MagicError(f"magic ran past {timeout} s on {script_path}") \
            from None

    log = completed.stdout
    log_path.write_text(log)

    if completed.returncode != 0:
        tail = "\n".join(log.splitlines()[-5:])
        raise MagicError(f"magic exited with {completed.returncode} on "
                         f"{script_path} (log {log_path}):\n{tail}")

    errors = error_lines(log)
    if errors:
        raise MagicError(f"magic reported errors on {script_path} "
                         f"(log {log_path}):\n" + "\n".join(errors[:10]))

    missing = [str(output) for output in outputs if not Path(output).is_file()]
    if missing:
        raise MagicError(f"magic did not write {', '.join(missing)} "
                         f"(log {log_path})")
    return log
