# Shared by the test scripts: paths and a few assertions. A test stops at its first failed
# step (set -e, and a pipeline fails when any of its commands does): a set-up that fails is
# a failed test, never one that passes having checked nothing.
set -eo pipefail
TOP=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
BUILD=$TOP/build
GEN=$BUILD/gen/urchin-gen
: "${PDK_ROOT:=/opt/pdk}" "${PYTHON_EXE:=/opt/eda/bin/python3}"
export PDK_ROOT PYTHON_EXE KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE  # ngspice's OpenMP threads must not spin (see the Makefile)
# the test's own work folder, keyed by its path (tests/run.sh gives it as TEST_WORK): two
# tests of one name in two folders never share one
_rel=$(cd "$(dirname "$0")" && pwd)/$(basename "$0")
_rel=${_rel#"$TOP"/tests/}
WORK=${TEST_WORK:-$BUILD/tests/work/${_rel%.*}}
rm -rf "$WORK"; mkdir -p "$WORK/.tmp"
export TMPDIR=$WORK/.tmp  # the kit's PCell library writes fixed-name files there

die() { echo "FAIL: $*"; exit 1; }
ok() { echo "ok: $*"; }
gen_build() {  # gen_build CELL OUTDIR [extra args]: the generator as make runs it
  local cell=$1 out=$2; shift 2
  "$GEN" build --cell "$cell" --netlist "$BUILD/netlist/$cell.cdl" --rules "$BUILD/rules.json" \
    --footprints "$BUILD/footprints.json" --template "$TOP/tech/template.json" --out "$out" "$@"
}
LATCHES="ecl_dlatch_lo ecl_dlatch_hi"
CELLS=$(make --no-print-directory -s -C "$TOP" list-cells) || die "make list-cells failed"
[ -n "$CELLS" ] || die "make list-cells names no cell: a loop over them would check nothing"
need_list() {  # need_list WHAT ITEMS...: a loop over an empty list checks nothing, so it fails
  local what=$1; shift
  [ $# -gt 0 ] && [ -n "$*" ] || die "no $what to check: the list is empty"
}
# A test case that fails and is listed in tests/misses.json (a listed miss): run in every run,
# its failure recorded in MISS_DIR/<id>.json, a row of the list of figures not yet met
# (flow/figures.py miss-<id>); the test goes on. A case listed for another test, or not
# listed, stops the test; so does a listed case that passes (it must become a check).
MISSES_FILE=${MISSES_FILE:-$TOP/tests/misses.json}
MISS_DIR=${MISS_DIR:-$BUILD/tests/misses}
listed_miss() {  # listed_miss ID CMD...: CMD is the check, exit 0 when the case holds
  local id=$1 out rc; shift
  [ $# -gt 0 ] || die "listed_miss $id: no check given"
  python3 "$TOP/tests/misses.py" listed "$MISSES_FILE" "$id" "tests/$_rel" || die "listed_miss $id: see above"
  rm -f "$MISS_DIR/$id.json"
  set +e; out=$("$@" 2>&1); rc=$?; set -e
  [ "$rc" -ne 0 ] || die "listed miss $id passes now: make it a check of this test and take it out of $MISSES_FILE"
  python3 "$TOP/tests/misses.py" record "$MISS_DIR" "$id" "tests/$_rel" "$(tail -n 1 <<< "$out")" || die "listed_miss $id: cannot record it"
  echo "MISS (listed) $id: $(tail -n 1 <<< "$out")"
}
