"""Kit characterisation tests"""

import shutil

import pytest

from sizing import characterise

pytestmark = pytest.mark.ngspice


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the characterisation cannot run"


def test_typical_corner_parameters():
    corner_name, result = characterise.characterise_corner("tt")
    nfet = result["nfet_01v8"]["1.0"]
    pfet = result["pfet_01v8"]["1.0"]
    print(f"nfet n={nfet['n']:.3f} ISQ={nfet['isq'] * 1e9:.0f} nA, pfet n={pfet['n']:.3f} ISQ={pfet['isq'] * 1e9:.0f} nA")
    assert 1.1 < nfet["n"] < 1.8
    assert 150e-9 < nfet["isq"] < 500e-9
    assert 1.1 < pfet["n"] < 2.3
    assert 50e-9 < pfet["isq"] < 300e-9
    assert nfet["isq"] > pfet["isq"]
