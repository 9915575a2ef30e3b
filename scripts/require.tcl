# Shared checks of the build scripts: a missing kit or tool stops the script with a message

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc require_kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
        fail "PDK_ROOT must point at a folder holding ihp-sg13g2"
    }
    set env(PDK) ihp-sg13g2
}

proc require_tool {args} {
    foreach tool $args {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
}
