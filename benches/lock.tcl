#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] strobe_path.tcl]

if {[catch {
    set setup [strobe_path::setup $argv]
    set code [strobe_path::search $setup]
} message]} {
    puts stderr "lock: $message"
    exit 1
}
puts "lock_code = $code"
puts "flip_between = [expr {$code - 1}] $code"
