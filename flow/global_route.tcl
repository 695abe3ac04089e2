source [file join [file dirname [info script]] padding.tcl]

# The global router's pin access is the detailed router's own, which repeats it in full (about four
# CPU-minutes each here), so the global router works from the pin shapes.
proc pin_access {args} {
  puts "pin access left to the detailed router"
}
