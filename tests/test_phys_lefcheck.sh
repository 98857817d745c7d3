#!/bin/bash
# LEF-against-layout gate: the built LEFs pass; a pin rect on its shape's edge passes, one grid step
# past it (each direction) fails, a pin moved off fails, SIZE off by one grid step fails; OBS dropped,
# shrunk one grid step on any side of a rect, or moved to met1 fails, grown one step passes; antenna
# gate and diffusion areas x10, /10, missing, or 1.01 % off fail, 0.99 % off passes, a diffusion
# area on a net without diffusion fails.
# Cases: tests/cases/phys/lef_*.case; details: build/phys/cases/test_phys_lefcheck.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_lefcheck all all
. phys/testlib.sh
phys_run test_phys_lefcheck tests/cases/phys/lef_*.case
