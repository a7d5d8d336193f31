# Deck text for the command benches

# the file's text with every ".include $ROOT/..." line replaced by that file's text (recursively)
proc inline {path} {
    global ROOT
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> rel]} {
            lappend out "* --- inlined from $rel" [inline [file join $ROOT $rel]] "* --- end of $rel"
        } else {
            lappend out [string map [list {$ROOT} $ROOT] $line]
        }
    }
    return [join $out \n]
}
