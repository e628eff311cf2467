package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases flow]

# slack

test slack-1 {the worst setup and hold slack of two corners} -body {
    flow::worst_slacks "slack slow 26.73 0.432\nslack fast 34.42 0.183" {slow fast}
} -result {26.73 0.183}

test slack-2 {the same worst, whichever corner holds it} -body {
    flow::worst_slacks "slack slow 34.42 0.183\nslack fast 26.73 0.432" {slow fast}
} -result {26.73 0.183}

test slack-3 {a negative slack is kept with its sign} -body {
    flow::worst_slacks "slack slow -0.25 0.4\nslack fast 3.5 -0.06" {slow fast}
} -result {-0.25 -0.06}

test slack-4 {a missing corner fails} -body {
    flow::worst_slacks "slack slow 26.73 0.432" {slow fast}
} -returnCodes error -result {no slack at the fast corner}

test slack-5 {a garbled slack fails} -body {
    flow::worst_slacks "slack slow 26.73 0.432\nslack fast INF 0.2" {slow fast}
} -returnCodes error -result {no slack at the fast corner}

test slack-6 {an untimed corner fails} -body {
    flow::worst_slacks "slack slow 1e+30 1e+30\nslack fast 26.73 0.432" {slow fast}
} -returnCodes error -result {no slack at the slow corner}

# violations

test violations-1 {the counts of both files add up} -body {
    flow::violations $cases $flow::counts
} -output {flow: detailedroute__route__drc_errors 3
flow: detailedroute__antenna__violating__nets 1
flow: finish__timing__drv__max_slew 0
flow: finish__timing__drv__max_cap 12
flow: finish__timing__drv__max_fanout 40
} -result 56

test violations-2 {a key that is only the start of another is not taken for it} -body {
    flow::violations $cases {5_2_route.json detailedroute__antenna__violating}
} -returnCodes error -result {no detailedroute__antenna__violating in 5_2_route.json}

test violations-3 {a missing file fails} -body {
    flow::violations $cases {5_3_fillcell.json detailedroute__route__drc_errors}
} -returnCodes error -result {no 5_3_fillcell.json}

test violations-4 {a count that is not a whole number fails} -body {
    flow::violations $cases {6_report.json finish__timing__setup__ws}
} -returnCodes error -result {finish__timing__setup__ws in 6_report.json is not a count}

test violations-5 {a value that is not a number fails} -body {
    flow::violations $cases {6_report.json finish__design__name}
} -returnCodes error -result {no finish__design__name in 6_report.json}

test metric-1 {a figure with a fraction} -body {
    flow::metric $cases 6_report.json finish__design__instance__area__stdcell
} -result 85097.2

cleanupTests
