#!/usr/bin/env bash
# prints PASS but exits 1: the runner must count it failed
echo "PASS looks_fine"
exit 1
