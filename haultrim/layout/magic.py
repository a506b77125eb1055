import subprocess
from pathlib import Path

from haultrim import kits

FINISHED = "HAULTRIM MAGIC FINISHED"
TAIL = 25  # log lines quoted on failure

# Magic reports these and carries on, so a script with them would still reach its end.
COMPLAINTS = ("Unrecognized layer", "Magic error", "must be at least", "Error while reading")


def rcfile(kit):
    entry = kits.get(kit)
    path = entry.path() / entry.drawn().rcfile
    if not path.is_file():
        raise kits.KitError(f"{path} is missing, so Magic has no setup for kit {kit}")
    return path


def wrap(body):
    """Tcl that reports the first error and always quits, so a batch run can't hang at a prompt."""
    return (
        "crashbackups stop\n"
        f"if {{[catch {{\n{body}\n}} problem]}} {{\n"
        '    puts "HAULTRIM MAGIC ERROR: $problem"\n'
        "} else {\n"
        f'    puts "{FINISHED}"\n'
        "}\n"
        "quit -noprompt\n"
    )


def run(kit, script, folder, minutes=5):
    """Run a Tcl script in Magic inside folder. Raises RuntimeError with the log's tail unless it ran to its end."""
    folder = Path(folder)
    log = folder / (Path(script).stem + ".log")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile(kit)), str(Path(script).resolve())]
    try:
        # The kit's magicrc finds its technology file through PDK_ROOT, which rcfile has checked.
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise RuntimeError("magic is not on PATH") from None
    except subprocess.TimeoutExpired as timeout:
        text = timeout.stdout or ""
        text = text.decode(errors="replace") if isinstance(text, bytes) else text
        log.write_text(text)
        raise RuntimeError(f"Magic timed out after {minutes} min on {script}:\n{tail(text)}") from None
    log.write_text(done.stdout)
    complaints = [line for line in done.stdout.splitlines() if any(word in line for word in COMPLAINTS)]
    if done.returncode != 0 or FINISHED not in done.stdout or "HAULTRIM MAGIC ERROR" in done.stdout or complaints:
        seen = "".join(f"{line}\n" for line in complaints[:5])
        raise RuntimeError(f"Magic failed on {script} (exit {done.returncode}), log {log}:\n{seen}{tail(done.stdout)}")
    return done.stdout


def tail(text):
    return "\n".join(text.rstrip().splitlines()[-TAIL:])
