# CPU seconds from the output of bash's times builtin: the shell's user and system time, then
# its waited children's, each as 1m2.345s. Any other field fails.
{
    for (k = 1; k <= NF; k++) {
        if ($k !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/) {
            print "cpu-seconds: unparsed field '" $k "'" > "/dev/stderr"
            bad = 1
            continue
        }
        split($k, part, /[ms]/)
        total += part[1] * 60 + part[2]
        fields++
    }
}
END {
    if (bad || fields != 4) {
        if (!bad)
            print "cpu-seconds: " fields " fields, not 4" > "/dev/stderr"
        exit 1
    }
    printf "%.1f\n", total
}
