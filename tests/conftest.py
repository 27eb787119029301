import pytest

from flop_slack.extract import extract_cell


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """Each cell's extracted netlist, made once for the whole session."""
    folder = tmp_path_factory.mktemp("extract")
    netlists = {}

    def netlist(cell):
        if cell not in netlists:
            netlists[cell] = extract_cell(cell, folder)
        return netlists[cell]

    return netlist
