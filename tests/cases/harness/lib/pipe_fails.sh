#!/usr/bin/env bash
# Fixture of tests/harness/t_lib_stops.sh: the first command of a pipeline fails; the test
# must stop there with a non-zero exit.
source "$(dirname "$0")/../../../lib.sh"
false | cat
ok "checked nothing"
