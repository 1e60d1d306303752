<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>CUSP QA decks on the current cell</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>true</show-in-menu>
 <group-name/>
 <menu-path>tools_menu.end</menu-path>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>import os
import subprocess
import tempfile
from pathlib import Path

import pya


def repository(start):
    # CUSP_ROOT wins, otherwise the checkout that holds the open file (build/gds/CELL.gds)
    if os.environ.get("CUSP_ROOT"):
        return Path(os.environ["CUSP_ROOT"])
    for folder in Path(start).resolve().parents:
        if (folder / "cusp" / "check.py").is_file():
            return folder
    return None


def run():
    view = pya.LayoutView.current()
    if view is None or view.active_cellview_index &lt; 0:
        pya.MessageBox.warning("CUSP check", "Open a cell first.", pya.MessageBox.Ok)
        return
    cellview = view.active_cellview()
    cell = cellview.cell.name
    root = repository(cellview.filename() or os.getcwd())
    if root is None:
        pya.MessageBox.warning("CUSP check", "Set CUSP_ROOT to the CUSP checkout.",
                               pya.MessageBox.Ok)
        return
    schematic = root / "cells" / f"{cell}.spice"

    # Check the layout as it is shown, unsaved edits included.
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        gds = folder / f"{cell}.gds"
        cellview.layout().write(str(gds))
        environment = dict(os.environ, PYTHONPATH=str(root))
        result = subprocess.run(
            [os.environ.get("CUSP_PYTHON", "python3"), "-m", "cusp.check", str(gds),
             "--schematic", str(schematic), "--cell", cell, "--out", str(folder)],
            cwd=root, env=environment, capture_output=True, text=True)
        if result.returncode == 2:
            pya.MessageBox.warning("CUSP check", result.stderr.strip() or "unreadable input",
                                   pya.MessageBox.Ok)
            return

        database = pya.ReportDatabase("cusp.check")
        database.load(str(folder / f"{cell}.lyrdb"))
        index = view.add_rdb(database)
        view.show_rdb(index, view.active_cellview_index)
    pya.MessageBox.info("CUSP check", result.stdout.strip(), pya.MessageBox.Ok)


run()
</text>
</klayout-macro>
