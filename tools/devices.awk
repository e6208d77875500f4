#!/usr/bin/awk -f
# Transistors in one subcircuit of a SPICE file, with the subcircuits it instantiates from the
# same file expanded. Usage: awk -v top=NAME -f tools/devices.awk FILE
function fail(message) {
    print "devices: " message > "/dev/stderr"
    failed = 1
    exit 1
}

# model of an instance: the last word before the first parameter
function model(line,    words, count, k) {
    count = split(line, words, /[ \t]+/)
    for (k = 2; k <= count; k++)
        if (words[k] ~ /=/)
            return words[k - 1]
    return words[count]
}

function expand(name, depth,    k, total, target) {
    if (depth > 20)
        fail("subcircuits nest deeper than 20, a loop through " name)
    if (!(name in defined))
        fail("no subcircuit " name)
    total = 0
    for (k = 1; k <= lines[name]; k++) {
        target = body[name, k]
        if (target ~ /^sky130_fd_pr__[np]fet_/)
            total++
        else if (target in defined)
            total += expand(target, depth + 1)
        else if (target !~ /^sky130_fd_pr__(cap|res)_/)
            fail("instance of unknown " target " in " name)
    }
    return total
}

# one logical line, continuations joined
function statement(line,    words) {
    split(line, words, /[ \t]+/)
    if (tolower(words[1]) == ".subckt") {
        if (current != "") fail("subcircuit " words[2] " opens inside " current)
        current = words[2]
        defined[current] = 1
        lines[current] = 0
    } else if (tolower(words[1]) == ".ends") {
        if (current == "") fail(".ends outside a subcircuit")
        current = ""
    } else if (current != "" && tolower(substr(words[1], 1, 1)) == "x") {
        body[current, ++lines[current]] = model(line)
    } else if (current != "" && tolower(substr(words[1], 1, 1)) == "m") {
        fail("bare device " words[1] " in " current ", where the kit's devices are subcircuits")
    }
}

BEGIN { if (top == "") fail("set top to the subcircuit to count") }

{ sub(/\$.*/, ""); sub(/[ \t]+$/, ""); sub(/^[ \t]+/, "") }
/^\*/ || NF == 0 { next }
/^\+/ {
    if (pending == "") fail("continuation with no line before it, line " NR)
    pending = pending " " substr($0, 2)
    next
}
{
    if (pending != "") statement(pending)
    pending = $0
}

END {
    if (failed) exit 1
    if (pending != "") statement(pending)
    if (failed) exit 1
    if (current != "") fail("subcircuit " current " never ends")
    printf "transistors = %d\n", expand(top, 0)
}
