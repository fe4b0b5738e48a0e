#!/usr/bin/env bash
# Fixture of tests/harness/t_lib_stops.sh: a per-item loop whose list came out empty; the
# test must fail rather than pass having checked nothing.
source "$(dirname "$0")/../../../lib.sh"
items=$(true)
need_list items $items
for i in $items; do ok "$i"; done
