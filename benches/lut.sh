set -euo pipefail

# SIZERS AT THIS CORNER
# Each sizer sizes at every corner from build/lut and simulates its devices here,
# on the sign-off header and with the finger junctions of the extracted lut_devices.
check=(--check "$SIGNOFF_CORNER" --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --jobs 1)
cabix=".venv/bin/cabix"

$cabix size rcv1 --areq 2.5 --voc 0.28 --out "$SIGNOFF_DIR/rcv1.toml" "${check[@]}" > "$SIGNOFF_DIR/rcv1.txt"
$cabix size rcv2 --areq 5 --cl 20f --l 0.57 --rcv1 "$SIGNOFF_DIR/rcv1.toml" --out "$SIGNOFF_DIR/rcv2.toml" "${check[@]}" > "$SIGNOFF_DIR/rcv2.txt"
$cabix size pass --dev nfet_03v3_nvt --rreq 646 --out "$SIGNOFF_DIR/pass.toml" "${check[@]}" > "$SIGNOFF_DIR/pass.txt"

# LARGEST ERRORS
for kind in gain current; do
    worst=$(cat "$SIGNOFF_DIR"/rcv1.txt "$SIGNOFF_DIR"/rcv2.txt "$SIGNOFF_DIR"/pass.txt |
        awk -v name="${kind}_err_pct" 'BEGIN { worst = -1 } $1 == name && $2 == "=" { found = 1; if ($3 > worst) worst = $3 }
            END { if (!found) exit 1; print worst }') || { echo "lut: no sizer printed ${kind}_err_pct" >&2; exit 1; }
    echo "lut_${kind}_err_pct = $worst"
done
