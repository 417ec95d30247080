import importlib.metadata
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REQUIREMENTS = ROOT / "requirements.txt"
PIN = re.compile(r"^([A-Za-z0-9_.-]+)==(\S+)$")

# Tools that no registry serves, with where they come from
TOOLS = {
    "signoff": "the project's sign-off command, installed on the design machines only",
    "ngspice": "ngspice 45 or newer with OSDI, built from its source release (Debian's package is older)",
    "xschem": "xschem, from its source release or the design machines' image",
    "magic": "Magic 8.3, from its source release or the design machines' image",
    "openvaf": "OpenVAF, from its release or the design machines' image",
}
NGSPICE_LEAST = 45


def pins(text):
    """{distribution: version} from a requirements file of name==version lines."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = PIN.match(line)
        if not match:
            raise ValueError(f"requirements.txt:{number}: not a name==version line: {line!r}")
        found[match.group(1)] = match.group(2)
    if not found:
        raise ValueError("requirements.txt names no package")
    return found


def differing(wanted):
    """The pinned packages that this Python lacks or has at another version."""
    wrong = []
    for name, version in wanted.items():
        try:
            have = importlib.metadata.version(name)
        except importlib.metadata.PackageNotFoundError:
            have = None
        if have != version:
            wrong.append(f"{name} (wanted {version}, found {have or 'none'})")
    return wrong


def ngspice_version(printed):
    """ngspice's major version from what `ngspice -v` prints, or None."""
    match = re.search(r"ngspice-(\d+)", printed)
    return int(match.group(1)) if match else None


def missing_tools():
    problems = []
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        problems.append("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 "
                        "(the IHP SG13G2 open PDK, release 0.3.0 with its ngspice models compiled)")
    elif not (Path(kit) / "ihp-sg13g2").is_dir():
        problems.append(f"no ihp-sg13g2 under PDK_ROOT={kit}: install the IHP SG13G2 open PDK there "
                        "or point PDK_ROOT at it")
    for tool, source in TOOLS.items():
        if shutil.which(tool) is None:
            problems.append(f"missing tool {tool}: {source}")
    if shutil.which("ngspice"):
        printed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        version = ngspice_version(printed.stdout + printed.stderr)
        if version is None or version < NGSPICE_LEAST:
            problems.append(f"ngspice is {version or 'of unknown version'}: "
                            f"ngspice {NGSPICE_LEAST} or newer is needed for the kit's OSDI models")
    return problems


def main():
    problems = missing_tools()
    if problems:
        print("make setup: these tools cannot be installed by the project:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1

    wanted = pins(REQUIREMENTS.read_text())
    if not differing(wanted):
        return 0
    print(f"make setup: installing {', '.join(differing(wanted))} into {sys.executable}", flush=True)
    done = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                           "-r", str(REQUIREMENTS)])
    still = differing(wanted)
    if done.returncode or still:
        print(f"make setup: pip could not install {', '.join(still) or 'the requirements'} into "
              f"{sys.executable}; where this Python is the system's, make a virtual environment first "
              "(python3 -m venv .venv, then . .venv/bin/activate)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
