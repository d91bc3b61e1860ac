import importlib.util

from sikomp.spice import ROOT


def test_trimdac_netlist_is_what_its_script_writes():
    spec = importlib.util.spec_from_file_location("trimdac", ROOT / "circuits/trimdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "circuits/trimdac.spice").read_text() == module.text()
