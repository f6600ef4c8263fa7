# Liberty read check

# Take the file from GUTS_LIBERTY or the first argument
if {[info exists ::env(GUTS_LIBERTY)] && $::env(GUTS_LIBERTY) ne ""} {
  set liberty $::env(GUTS_LIBERTY)
} elseif {[info exists argv] && [llength $argv] > 0} {
  set liberty [lindex $argv 0]
} else {
  puts "FAIL: no Liberty file given, set GUTS_LIBERTY"
  exit 2
}
if {![file readable $liberty]} {
  puts "FAIL: cannot read $liberty"
  exit 2
}

# Report everything a command printed, failing on any line
proc run_quiet {title script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message]
  set log [string trim [sta::redirect_string_end]]
  if {$failed} {
    puts "FAIL: $title: $message"
    if {$log ne ""} { puts $log }
    exit 1
  }
  return $log
}

# Read the library, which must print nothing
set log [run_quiet "read_liberty" {read_liberty $liberty}]
if {$log ne ""} {
  puts $log
  puts "FAIL: read_liberty printed [llength [split $log \n]] lines for $liberty"
  exit 1
}
set libraries [get_libs *]
if {[llength $libraries] != 1} {
  puts "FAIL: expected one library from $liberty, found [llength $libraries]"
  exit 1
}
set library [get_name [lindex $libraries 0]]
puts "PASS: read_liberty $liberty ($library, [llength [get_lib_cells $library/*]] cells)"

# Report the arcs of the cell named in GUTS_CELL
if {[info exists ::env(GUTS_CELL)] && $::env(GUTS_CELL) ne ""} {
  set cell $::env(GUTS_CELL)
  if {[llength [get_lib_cells -quiet $library/$cell]] != 1} {
    puts "FAIL: cell $cell not found in $library"
    exit 1
  }
  set report [run_quiet "report_lib_cell $cell" {report_lib_cell $library/$cell}]
  if {[regexp -nocase {warning|error} $report]} {
    puts $report
    puts "FAIL: report_lib_cell $cell printed a warning or error"
    exit 1
  }
  puts $report
  puts "PASS: report_lib_cell $cell"
}
