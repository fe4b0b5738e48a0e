#!/usr/bin/env bash
# Fixture of tests/harness/t_listed_miss.sh: a case not in the list stops the test.
source "$(dirname "$0")/../../../lib.sh"
listed_miss planted-unlisted test 1 -eq 2
ok "went on after an unlisted miss"
