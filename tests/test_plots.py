"""The plot script imports in a fresh install of requirements.txt (matplotlib among them)."""

import importlib


def test_plot_script_imports_with_the_listed_packages():
    plots = importlib.import_module("walphase.plots")
    assert callable(plots.lock_transient)
