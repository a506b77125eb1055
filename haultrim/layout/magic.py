import os
import subprocess
from pathlib import Path

FINISHED = "HAULTRIM MAGIC FINISHED"
TAIL = 25  # log lines quoted on failure

# Magic reports these and carries on, so a script with them would still reach its end.
COMPLAINTS = ("Unrecognized layer", "Magic error", "must be at least", "Error while reading")


PDK_ROOT = "/opt/pdk"  # where signoff looks when PDK_ROOT is unset


def pdk_root():
    return os.environ.get("PDK_ROOT") or PDK_ROOT


def rcfile(kit):
    path = Path(pdk_root()) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if kit != "sky130" or not path.is_file():
        raise RuntimeError(f"no Magic setup for kit {kit!r} under {pdk_root()}")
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
        # The kit's magicrc finds its technology file through PDK_ROOT.
        done = subprocess.run(command, cwd=folder, env=os.environ | {"PDK_ROOT": pdk_root()}, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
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
