#!/bin/bash
# LEF-against-layout gate: the built LEFs pass; a pin rect on its shape's edge passes, one grid step
# past it (each direction) fails, a pin moved off fails, SIZE off by one grid step fails.
# Cases: tests/cases/phys/lef_*.case; details: build/phys/cases/test_phys_lefcheck.log
cd "$(dirname "$0")/.." || exit 1
. phys/testlib.sh
phys_run test_phys_lefcheck tests/cases/phys/lef_*.case
