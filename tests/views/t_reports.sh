#!/usr/bin/env bash
# The committed reports equal the ones this build regenerated (make views copies them):
# the schematic and extracted bench tables, the RC table, the DEMUX report beside
# "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2), the status table and the
# electromigration table of every cell. A copy with one figure changed is reported as differing (the
# check can fail).
source "$(dirname "$0")/../lib.sh"
pairs="sim_schematic.md:$BUILD/sim/sim_schematic.md sim_extracted.md:$BUILD/sim-pex/sim_extracted.md
rc_table.md:$BUILD/sim-rc/rc_table.md demux_report.md:$BUILD/report/demux_report.md status.md:$BUILD/status.md
em.md:$BUILD/em/em.md"
for p in $pairs; do
  name=${p%%:*} built=${p#*:}
  [ -f "$built" ] || die "no regenerated $built (make sim sim-pex rc-table report em)"
  cmp -s "$TOP/reports/$name" "$built" || die "reports/$name differs from the regenerated $built (make views, then commit)"
done
ok "every committed report equals the regenerated one"
# the comparison can fail: one figure of the DEMUX report changed
sed '0,/| ecl_demux12 |/s/| ecl_demux12 |/| ecl_demux12 | 0 |/' "$TOP/reports/demux_report.md" > "$WORK/changed.md"
cmp -s "$TOP/reports/demux_report.md" "$WORK/changed.md" && die "the changed copy is not different"
if cmp -s "$WORK/changed.md" "$BUILD/report/demux_report.md"; then die "a changed report equals the regenerated one"; fi
ok "a report with one row changed is reported as differing"
