# Test harness of the measurement tests

set npass 0
set nfail 0
set group ""
set suite tests

proc pass {} {
    incr ::npass
}
proc fail {name msg} {
    incr ::nfail
    puts "FAIL $::group: $name: $msg"
}
# ok NAME EXPR: EXPR (evaluated in the caller) must be true.
proc ok {name cond} {
    if {[catch {uplevel 1 [list expr $cond]} r] || !$r} {
        fail $name "not true: $cond ($r)"
    } else {
        pass
    }
}
# near NAME GOT WANT TOL: |GOT - WANT| <= TOL.
proc near {name got want tol} {
    if {[catch {expr {abs($got - $want) <= $tol}} r] || !$r} {
        fail $name "got $got, want $want +- $tol"
    } else {
        pass
    }
}
# raises NAME SCRIPT ?PATTERN?: SCRIPT must raise an error whose message matches PATTERN.
proc raises {name script {pat *}} {
    if {[catch {uplevel 1 $script} msg]} {
        if {[string match -nocase $pat $msg]} {
            pass
        } else {
            fail $name "error message \"$msg\" does not match \"$pat\""
        }
    } else {
        fail $name "no error (returned \"$msg\")"
    }
}
# group NAME BODY: runs BODY; an unexpected error counts as a failure.
proc group {name body} {
    set ::group $name
    puts "$::suite: $name"
    if {[catch {uplevel 1 $body} msg]} {
        fail "(unexpected error)" $msg
    }
}
