#!/usr/bin/env bash
# Fixture of tests/harness/t_listed_miss.sh: a listed case that passes stops the test.
source "$(dirname "$0")/../../../lib.sh"
listed_miss planted-passes test 1 -eq 1
ok "went on after a listed miss that passes"
