#!/usr/bin/env bash
# The README's template table is the one generated from tech/template.json; a changed copy is caught.
source "$(dirname "$0")/../lib.sh"
python3 "$TOP/flow/template_doc.py" --check "$TOP/README.md" || die "README template table is stale"
sed 's/| slice height | [0-9]* /| slice height | 99 /' "$TOP/README.md" > "$WORK/README.md"
cmp -s "$TOP/README.md" "$WORK/README.md" && die "the damaged copy is not damaged"
set +e; msg=$(python3 "$TOP/flow/template_doc.py" --check "$WORK/README.md" 2>&1); rc=$?; set -e
[ "$rc" -eq 1 ] && grep -q "differs from tech/template.json" <<< "$msg" || die "a README with a wrong slice height: exit $rc ($msg)"
ok "README table matches; a wrong height is caught"
