import pytest

from etalon import build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell built afresh into one folder: {cell: (gds, spice)}."""
    root = tmp_path_factory.mktemp("built")
    assert build.main(["--gds", str(root / "gds"), "--netlists", str(root / "netlist")]) == 0
    return {name: (root / "gds" / f"{name}.gds", root / "netlist" / f"{name}.spice") for name in build.GENERATORS}
