#!/usr/bin/env bash
# exits 0 and prints PASS: the runner must count it passed
echo "some output"
echo "PASS ok"
