import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
BUILT_BY_DECKS = re.compile(r"\$ROOT/(build/[^\s\"'\]]+)")
INCLUDED = re.compile(r"^\.include \$ROOT/(\S+)", re.M)
SIGNOFF = re.compile(r"\bsignoff (sim|run|extract)\b")
CONFIG_NAME = re.compile(r"\b(signoff/[\w.]+\.toml|bench/[\w/]+\.toml)\b")


# README COMMANDS

def getting_started_commands(text):
    """The make commands of the getting-started block and of the targets table below it."""
    section = text.partition("## Getting started")[2].partition("\n## ")[0]
    if not section:
        raise ValueError("README has no 'Getting started' section")
    block = re.search(r"```\n(.*?)```", section, re.S)
    if block is None:
        raise ValueError("the 'Getting started' section has no command block")
    commands = []
    for line in block.group(1).splitlines():
        command = line.split("#")[0].strip()
        if command:
            commands.append(command)
    for row in re.findall(r"^\| (`make .*?) \|", section, re.M):
        commands += re.findall(r"`(make [\w-]+)`", row)
    if not commands or any(not command.startswith("make ") for command in commands):
        raise ValueError(f"unexpected commands in the getting-started section: {commands}")
    return commands


def deck_inputs(deck, seen):
    """build/ files that a deck names through $ROOT, and those of the project files it includes."""
    if deck in seen or not deck.is_file():
        return set()
    seen.add(deck)
    text = deck.read_text()
    found = set(BUILT_BY_DECKS.findall(text))
    for name in INCLUDED.findall(text):
        found |= deck_inputs(ROOT / name, seen)
    return found


def config_inputs(config_path):
    """Built files that a signoff configuration reads: each drawn cell's layout and what its decks name."""
    config = tomllib.loads((ROOT / config_path).read_text())
    needed = set()
    library = config.get("library", {})
    if "layout" in library:
        needed |= {library["layout"].replace("{cell}", cell) for cell in library.get("cells", [])}
    for cell in config.get("cell", []):
        if "layout" in cell:
            needed.add(cell["layout"].replace("{cell}", cell["name"]))
    seen = set()
    for bench in config.get("bench", []):
        if "deck" in bench:
            needed |= deck_inputs(ROOT / bench["deck"], seen)
    return needed


def dry_run(target, folder):
    done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"make -n {target} failed:\n{done.stdout}{done.stderr}"
    return done.stdout


def missing_before_signoff(output, inputs_of=config_inputs):
    """Files that a configuration needs and no command writes before the first signoff command
    of a dry run. The configurations are the committed ones that the commands up to it name."""
    lines = output.splitlines()
    first = next((index for index, line in enumerate(lines) if SIGNOFF.search(line)), None)
    if first is None:
        return []
    configs = sorted(set(CONFIG_NAME.findall("\n".join(lines[:first + 1]))))
    if not configs:
        raise ValueError(f"no configuration named up to the signoff command: {lines[first]!r}")
    needed = set().union(*(inputs_of(config) for config in configs))
    made = "\n".join(lines[:first])
    return sorted(path for path in needed if path not in made)


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The project's tracked files with no build folder, as a fresh clone has them."""
    if shutil.which("make") is None:
        pytest.fail("make is not installed, so the README's commands cannot be checked")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    tree = tmp_path_factory.mktemp("clone")
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not (tree / "build").exists()
    return tree


def test_readme_lists_commands():
    commands = getting_started_commands(README.read_text())
    assert "make whole" in commands and "make test" in commands


def test_configuration_inputs_found():
    needed = config_inputs("signoff/wacod.toml")
    assert "build/layout/wacod_rfcore.gds" in needed
    assert "build/logic/wacod_sar.vvp" in needed
    assert config_inputs("signoff/wacod_rfcore.toml") == {"build/layout/wacod_rfcore.gds"}


@pytest.mark.parametrize("command", getting_started_commands(README.read_text()))
def test_command_builds_what_it_simulates(command, clean_tree):
    output = dry_run(command.split()[1], clean_tree)
    missing = missing_before_signoff(output)
    assert not missing, f"{command} simulates before it makes {', '.join(missing)}"


# THE CHECK ITSELF

NEEDED = {"signoff/wacod.toml": {"build/logic/wacod_sar.vvp", "build/layout/wacod_rfcore.gds"},
          "bench/parts.toml": {"build/logic/wacod_sar.vvp"}}


def test_missing_layout_step_is_found():
    output = "iverilog -o build/logic/wacod_sar.vvp rtl/wacod_sar.sv\nsignoff sim signoff/wacod.toml whole\n"
    assert missing_before_signoff(output, NEEDED.get) == ["build/layout/wacod_rfcore.gds"]
    output = "iverilog -o build/logic/wacod_sar.vvp rtl/wacod_sar.sv\nsignoff sim bench/parts.toml latch\n"
    assert missing_before_signoff(output, NEEDED.get) == []


def test_step_after_signoff_does_not_count():
    output = ("iverilog -o build/logic/wacod_sar.vvp rtl/wacod_sar.sv\nsignoff run signoff/wacod.toml\n"
              "layout/wacod_rfcore.py --out build/layout/wacod_rfcore.gds\n")
    assert missing_before_signoff(output, NEEDED.get) == ["build/layout/wacod_rfcore.gds"]


def test_signoff_without_configuration_fails():
    with pytest.raises(ValueError):
        missing_before_signoff("signoff sim whole\n", NEEDED.get)


def test_garbled_readme_fails():
    with pytest.raises(ValueError):
        getting_started_commands("# WACOD\n\nno such section\n")
    with pytest.raises(ValueError):
        getting_started_commands("## Getting started\n\n```\nrm -rf build\n```\n")
