import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    from jibeline import build, lef

    folder = tmp_path_factory.mktemp("gds")
    gds = build.build_cell("jl_rep_full_1", str(folder))
    return gds, lef.abstract(gds, "jl_rep_full_1")


@pytest.fixture(scope="session", params=["jl_rep_full_1", "jl_rep_full_2", "jl_rep_low_1"])
def each_cell(request, tmp_path_factory):
    from jibeline import build, lef

    name = request.param
    folder = tmp_path_factory.mktemp(name)
    gds = build.build_cell(name, str(folder))
    return name, gds, lef.abstract(gds, name)
