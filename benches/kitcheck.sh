#!/bin/bash
# Kit check runner
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${KITCHECK_WORK:-/tmp/kitcheck_work}
mkdir -p "$work"

# Write the tt header, kept out of the tree because tt is for reference only
cat > "$work/kitcheck_corner_tt.spice" <<'EOF'
* kitcheck corner tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 0.60
.temp 27
EOF

# Run and check each corner
expected=$(grep -c '^echo "[a-z0-9_]* = ' "$here/kitcheck.spice")
status=0
for corner in ss_cold ff_hot tt; do
    case $corner in
        ss_cold) header=$here/kitcheck_corner_ss.spice ;;
        ff_hot)  header=$here/kitcheck_corner_ff.spice ;;
        tt)      header=$work/kitcheck_corner_tt.spice ;;
    esac
    log=$work/kitcheck_$corner.log
    rc=0
    # Set ngbehavior=hsa as the kit's own spinit does
    (cd "$work" && ngspice -D ngbehavior=hsa -D ng_nomodcheck -b "$header" "$here/kitcheck.spice") \
        > "$log" 2>&1 || rc=$?

    # Collect the values
    values=$(grep -E '^[a-z0-9_]+ = ' "$log" || true)
    got=$(printf '%s\n' "$values" | grep -cE '^[a-z0-9_]+ = [-+0-9.eE]+$' || true)

    # Print and check
    echo "# $corner"
    printf '%s\n' "$values"
    if [ "$rc" -ne 0 ] || grep -qiE 'error|failed|transient op|timestep too small' "$log" \
        || [ "$got" -ne "$expected" ]; then
        echo "kitcheck: $corner failed (ngspice rc $rc, $got of $expected values); see $log" >&2
        status=1
    fi
done
exit $status
