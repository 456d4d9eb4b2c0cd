# usage: openroad -no_init -exit flow/sta.tcl, with TX_ODB, TX_SPEF, TX_SDC, TX_LIBS, TX_REPORT
foreach name {TX_ODB TX_SPEF TX_SDC TX_LIBS TX_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
foreach file [list $::env(TX_ODB) $::env(TX_SPEF) $::env(TX_SDC) {*}$::env(TX_LIBS)] {
  if { ![file readable $file] } {
    puts stderr "sta.tcl: cannot read $file"
    exit 1
  }
}

# one corner's Liberty only
foreach lib $::env(TX_LIBS) {
  read_liberty $lib
}
read_db $::env(TX_ODB)
read_sdc $::env(TX_SDC)
set_propagated_clock [get_clocks {ck500 ck1g ck2i}]
read_spef $::env(TX_SPEF)

set report $::env(TX_REPORT)
set data_ports [get_ports {dm[*] dp[*]}]
set data_count [llength $data_ports]
file delete $report

# every report goes through the logger, so each section is captured as a string
proc section {name script} {
  utl::redirectStringBegin
  set failed [catch {uplevel 1 $script} message]
  set text [utl::redirectStringEnd]
  if { $failed } {
    puts stderr "sta.tcl: section $name: $message"
    exit 1
  }
  set stream [open $::report a]
  puts $stream "tx_report $name"
  puts -nonewline $stream $text
  close $stream
}

# derates as the session holds them
set sdc_copy [file rootname $report].sdc
write_sdc -no_timestamp $sdc_copy
set stream [open $sdc_copy r]
set derates [lsearch -all -inline [split [read $stream] "\n"] "set_timing_derate*"]
close $stream
section derate { utl::report [join $derates "\n"] }

section setup { report_checks -path_delay max -group_path_count 1 -format full -digits 3 }
section hold { report_checks -path_delay min -group_path_count 1 -format full -digits 3 }

# every dm and dp port, for the earliest and latest arrival
section arrival_max {
  report_checks -path_delay max -to $data_ports -group_path_count $data_count \
    -endpoint_path_count 1 -format full -digits 3
}
section arrival_min {
  report_checks -path_delay min -to $data_ports -group_path_count $data_count \
    -endpoint_path_count 1 -format full -digits 3
}

section area { report_design_area }
section cells { report_cell_usage }
section end {}
