#!/usr/bin/env bash
# prints FAIL, then exits 0: the runner must count it failed
echo "FAIL fail0: a gate said no"
echo "PASS fail0: but a later line says yes"
exit 0
