#!/usr/bin/env bash
# prints nothing and exits 0: the runner must count it failed
exit 0
