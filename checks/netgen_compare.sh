#!/bin/sh
# usage: checks/netgen_compare.sh GENERATED.spice REFERENCE.spice CELL [CELL ...]

set -u

if [ $# -lt 3 ]; then
    echo "usage: $0 GENERATED.spice REFERENCE.spice CELL [CELL ...]" >&2
    exit 2
fi
generated=$1
reference=$2
shift 2

# kit and tool
if [ -z "${PDK_ROOT:-}" ]; then
    echo "reference: PDK_ROOT is not set" >&2
    exit 1
fi
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
if [ ! -f "$setup" ]; then
    echo "reference: no netgen setup at $setup" >&2
    exit 1
fi
if ! command -v netgen >/dev/null 2>&1; then
    echo "reference: netgen is not on PATH" >&2
    exit 1
fi

# the setup reads NETGEN_COLUMNS, and the report is parsed in the default layout
unset NETGEN_COLUMNS

reports=build/reference
mkdir -p "$reports" || exit 1

# port list of one subcircuit, in order, with continuation lines joined
ports() {
    awk -v cell="$2" '
        function emit(    i, n, word, out) {
            n = split(header, word, /[ \t]+/)
            out = ""
            for (i = 3; i <= n; i++) {
                if (word[i] ~ /=/ || tolower(word[i]) == "params:")
                    break
                out = out (out == "" ? "" : " ") word[i]
            }
            print out
            found = 1
            exit
        }
        reading && /^\+/ { header = header " " substr($0, 2); next }
        reading { emit() }
        tolower($1) == ".subckt" && $2 == cell { reading = 1; header = $0 }
        END { if (reading && !found) emit() }
    ' "$1"
}

# judge a netgen report, print nothing when it is a clean unique match
judge() {
    awk -v cell="$2" '
        function add(reason) {
            gsub(/ +/, " ", reason)
            sub(/[. ]+$/, "", reason)
            gsub(/\. /, ", ", reason)
            reasons = reasons (reasons == "" ? "" : "; ") reason
        }
        { sub(/[ \t\r]+$/, "") }
        /^Final result:/ {
            finals++
            final = $0
            after = 1
            next
        }
        after {
            if ($0 != "" && $0 != ".")
                trailing = trailing " " $0
            next
        }
        previous == "Subcircuit summary:" {
            top = ($0 ~ "^Circuit 1: " cell " +[|]Circuit 2: " cell "$")
            if (top)
                sections++
        }
        { previous = $0 }
        !top { next }
        /^Netlists / { netlists = $0 }
        /^Cell pin lists / { pins = $0 }
        $0 == "Device classes " cell " and " cell " are equivalent." { classes = 1 }
        /\(no matching pin\)|\(no pin, / { lost++ }
        # the side-by-side columns can cut the marker short
        /\*\*Mis/ { marked++ }
        END {
            if (finals == 0) {
                print "no final result in the netgen report"
                exit
            }
            if (finals > 1)
                add("the report holds " finals " final results")
            if (sections != 1)
                add("the report holds " sections + 0 " comparisons of " cell)
            if (netlists == "")
                add("no netlist verdict for " cell)
            else if (netlists != "Netlists match uniquely.")
                add(netlists)
            if (pins != "Cell pin lists are equivalent.")
                add(pins == "" ? "no pin verdict" : pins)
            if (lost)
                add(lost " pin(s) without a partner")
            if (!classes)
                add("device classes not equivalent")
            if (marked && reasons == "")
                add(marked " line(s) marked as mismatch")
            if (final != "Final result: Circuits match uniquely." || trailing != "")
                add(final trailing)
            if (reasons != "")
                print reasons
        }
    ' "$1"
}

status=0
for cell in "$@"; do
    report=$reports/$cell.out
    log=$reports/$cell.log
    rm -f "$report" "$log"

    if [ ! -f "$generated" ]; then
        echo "reference: $cell fails: no generated netlist $generated"
        status=1
        continue
    fi
    if [ ! -f "$reference" ]; then
        echo "reference: $cell fails: no reference netlist $reference"
        status=1
        continue
    fi

    # port order, which netgen does not compare
    generated_ports=$(ports "$generated" "$cell")
    reference_ports=$(ports "$reference" "$cell")
    if [ -z "$generated_ports" ]; then
        echo "reference: $cell fails: no subcircuit $cell with ports in $generated"
        status=1
        continue
    fi
    if [ -z "$reference_ports" ]; then
        echo "reference: $cell fails: no subcircuit $cell with ports in $reference"
        status=1
        continue
    fi
    reasons=
    if [ "$generated_ports" != "$reference_ports" ]; then
        reasons="ports differ: generated ($generated_ports), reference ($reference_ports)"
    fi

    netgen -batch lvs "$generated $cell" "$reference $cell" "$setup" "$report" \
        >"$log" 2>&1
    code=$?
    if [ $code -ne 0 ]; then
        verdict="netgen exited with status $code, see $log"
    elif [ ! -s "$report" ]; then
        verdict="netgen wrote no report, see $log"
    else
        verdict=$(judge "$report" "$cell") || verdict="the report could not be read"
    fi
    if [ -n "$verdict" ]; then
        reasons=${reasons:+$reasons; }$verdict
    fi

    if [ -n "$reasons" ]; then
        echo "reference: $cell fails: $reasons ($report)"
        status=1
    else
        echo "reference: $cell matches"
    fi
done
exit $status
