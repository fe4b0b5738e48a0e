#!/usr/bin/env bash
# Fixture of tests/harness/t_listed_miss.sh: a case listed for another test stops this one.
source "$(dirname "$0")/../../../lib.sh"
listed_miss planted-fails test 1 -eq 2
ok "went on after a miss listed for another test"
