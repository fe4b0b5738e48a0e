#!/usr/bin/env bash
# Fixture of tests/harness/t_lib_stops.sh: sourced where make lists no cell (a make that
# fails: MAKEFLAGS points it at a makefile that does not exist), the test must stop in
# tests/lib.sh with a non-zero exit.
source "$(dirname "$0")/../../../lib.sh"
ok "checked nothing over: $CELLS"
