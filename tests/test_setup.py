import sys
import tomllib
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_tests_run_in_the_environment_of_the_clone():
    assert Path(sys.prefix).resolve() == (ROOT / ".venv").resolve()


def test_klayout_is_the_pinned_release_in_the_same_environment():
    import klayout.db

    requirements = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    pins = [line.split("==")[1] for line in requirements if line.startswith("klayout==")]
    assert len(pins) == 1
    assert metadata.version("klayout") == pins[0]
    assert Path(klayout.db.__file__).resolve().is_relative_to(Path(sys.prefix).resolve())


def pins():
    found = {}
    for line in (ROOT / "constraints.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, separator, version = line.partition("==")
        assert separator and name.strip() == name and version.strip() == version and version, line
        found[canonical(name)] = version
    return found


def canonical(name):
    return name.lower().replace("_", "-").replace(".", "-")


def closure():
    """Names of every distribution that segora with its test extra needs here, direct and indirect."""
    from packaging.requirements import Requirement

    needed = {}
    waiting = [("segora", {"test"})]
    while waiting:
        name, extras = waiting.pop()
        for text in metadata.requires(name) or []:
            requirement = Requirement(text)
            wanted = not requirement.marker or any(requirement.marker.evaluate({"extra": extra})
                                                    for extra in extras | {""})
            key = canonical(requirement.name)
            if wanted and key not in needed:
                needed[key] = requirement.name
                waiting.append((requirement.name, set(requirement.extras)))
    return needed


def test_every_dependency_is_installed_at_its_pin():
    pinned = pins()
    needed = closure()
    assert {"numpy", "scipy", "matplotlib", "jinja2", "pyyaml", "pytest", "markupsafe"} <= needed.keys()
    assert [name for name in needed if name not in pinned] == []
    assert {name: metadata.version(needed[name]) for name in needed} == {name: pinned[name] for name in needed}


def test_the_lock_holds_nothing_else_than_dependencies_and_the_build_backend():
    assert sorted(pins().keys() - closure().keys()) == ["setuptools"]
