import dataclasses
import importlib.util
import sys

import pytest

from tests.conftest import ROOT


@pytest.fixture(scope="module")
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["datasheet"] = module
    spec.loader.exec_module(module)
    return module


def record(row, where, value, netlist="configured"):
    return {"row": row, "where": where, "value": value, "unit": "dB", "netlist": netlist}


@pytest.mark.parametrize("name", ["ebenor", "ebenor5"])
def test_products_name_their_files(datasheet, name):
    datasheet.check_product(datasheet.PRODUCTS[name])


def test_missing_configuration_refused(datasheet):
    product = dataclasses.replace(datasheet.PRODUCTS["ebenor5"], config="signoff/nokit.toml")
    with pytest.raises(datasheet.DatasheetError, match="nokit.toml does not exist"):
        datasheet.check_product(product)


def test_other_limits_refused(datasheet):
    product = dataclasses.replace(datasheet.PRODUCTS["ebenor5"], limits="signoff/ebenor.limits.toml")
    with pytest.raises(datasheet.DatasheetError, match="includes"):
        datasheet.check_product(product)


@pytest.mark.parametrize("samples", [("10.4", "9.9", "10.1"), ("9.9", "10.1", "10.4")])
def test_rows(datasheet, samples):
    product = datasheet.PRODUCTS["ebenor5"]
    rows = [
        {"name": "gain_step_mismatch", "figure": "sp.gain_step_db", "min": 8, "max": 12, "unit": "dB", "samples": 3},
        {"name": "model_s21", "figure": "model.s21_err_db", "max": 0.5, "unit": "dB"},
        {"name": "balance_gain", "figure": "balance.balance_gain_db", "max": 0.5, "unit": "dB"},
    ]
    values = {
        "gain_step_mismatch": [record("gain_step_mismatch", "tt", "10.2")]
                              + [record("gain_step_mismatch", f"tt sample {index}", value)
                                 for index, value in enumerate(samples)],
        "model_s21": [record("model_s21", "tt", "0.25"), record("model_s21", "ss_hot", "0.5")],
        "balance_gain": [record("balance_gain", "tt", "")],
    }
    mismatch, model, unmeasured = datasheet.results_rows(rows, ["tt", "ss_hot"], values, product)
    assert mismatch == ["gain_step_mismatch", "8 to 12", "dB", "10.2", "", "9.9 to 10.4 (3 samples)",
                        "extracted layout"]
    assert model == ["model_s21", "at most 0.5", "dB", "0.25", "0.5", "", product.model_note]
    assert unmeasured[-1] == "not measured"


def test_model_bench_names_its_netlist(datasheet):
    rows = [{"name": "model_s21", "figure": "model.s21_err_db"}, {"name": "p1db", "figure": "model.p1db_dbm"},
            {"name": "s21", "figure": "sp.s21_db"}]
    model_only = {"model_s21": [record("model_s21", "tt", "0.1")], "s21": [record("s21", "tt", "15", "schematic")]}
    sources = datasheet.run_sources(rows, model_only, {"model.s21_err_db"})
    assert sources == {("model", "tt"): "extracted layout", ("sp", "tt"): "schematic"}

    # a transistor row of the model bench wins over the model's own label
    both = dict(model_only, p1db=[record("p1db", "tt", "-18", "schematic")])
    assert datasheet.run_sources(rows, both, {"model.s21_err_db"})[("model", "tt")] == "schematic"
