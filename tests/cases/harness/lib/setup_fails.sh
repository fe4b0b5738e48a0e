#!/usr/bin/env bash
# Fixture of tests/harness/t_lib_stops.sh: a set-up step fails before any check; the test
# must stop there with a non-zero exit, not go on to say ok.
source "$(dirname "$0")/../../../lib.sh"
false
ok "checked nothing"
