Pre-layout Liberty of riglet_dicelat_1 written by riglet itself (schematic
netlist from riglet/netlist, device table as committed), used by
tests/test_liberty*.py.  Regenerate after a change of device sizes:

    .venv/bin/python -c "from riglet import netlist; netlist.schematic('riglet_dicelat_1', 'build/case.sch.spice')"
    .venv/bin/python -m riglet.signoff.liberty build/case.sch.spice --out tests/cases/liberty_prelayout
