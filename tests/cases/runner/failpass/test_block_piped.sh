#!/usr/bin/env bash
# the escape of the old runner: a failing command whose output goes through a pipe
echo "FAIL piped: detailed placement failed" | tail -n 1
false | tail -n 1
exit 1
