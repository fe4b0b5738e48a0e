#!/usr/bin/env bash
# The reference documents: docs/reference is a byte copy of the shared reference folder
# (make reference), each document named after its own English title; no file of the
# project names a reference document by its file name, and none says "the paper": each
# cites the document by its title and section. A copy with a stale file, a file named by
# its file name, and "the paper" planted in a copy are each caught.
source "$(dirname "$0")/../lib.sh"
SRC=${REFERENCE_SRC:-$TOP/../shared/reference}
[ -f "$SRC/INDEX.md" ] || die "no shared reference folder with an INDEX.md at $SRC (../shared beside the project)"
same() { diff -r "$1" "$TOP/docs/reference" > "$WORK/diff.txt" 2>&1; }
same "$SRC" || die "docs/reference differs from $SRC (make reference, then commit): $(head -3 "$WORK/diff.txt")"
ok "docs/reference equals the shared reference folder"
mkdir -p "$WORK/stale" && cp -rp "$SRC"/. "$WORK/stale/" && echo planted > "$WORK/stale/a-document-withdrawn-from-the-shared-folder.txt"
! same "$WORK/stale" || die "a reference folder with one more file compares equal"
ok "a folder with a stale file is caught"
# the project's own text files: tracked, outside the copied folder (and this test, which plants them)
files() { git -C "$TOP" ls-files -- . ':!docs/reference' ':!tests/flow/t_reference.sh' | while read -r f; do [ -f "$TOP/$f" ] && grep -Iq . "$TOP/$f" && echo "$f"; done; }
names=$(cd "$TOP/docs/reference" && ls -- *.txt)
need_list "reference files" $names
lint() {  # lint ROOT FILE...: the lines that name a reference file or say "paper" instead of citing a title
  local root=$1; shift
  (cd "$root" && grep -n -H -E "$(echo $names | sed 's/ /|/g; s/\./\\./g')|[0-9]{3}_[0-9a-f]{16}\.txt|\bpaper\b" "$@") || true
}
mapfile -t fs < <(files)
need_list "tracked text files" "${fs[@]}"
found=$(lint "$TOP" "${fs[@]}")
[ -z "$found" ] || die "a reference named by file name or as \"the paper\" (cite its title and section): $(head -5 <<< "$found")"
ok "${#fs[@]} tracked files cite the reference documents by title"
mkdir -p "$WORK/copy/docs"
sed '0,/^# /s/^\(# .*\)$/\1\nSee the paper, section III./' "$TOP/README.md" > "$WORK/copy/README.md"
echo "Cited from 10gbps-demultiplexer-using-sige-hbt.txt." > "$WORK/copy/docs/cited.md"
found=$(lint "$WORK/copy" README.md docs/cited.md)
[ "$(wc -l <<< "$found")" -eq 2 ] || die "the planted citations were not both caught: $found"
ok "\"the paper\" and a file name planted in copies are caught"
