# Corner slack lines

# print each corner's worst slack on its own, since report_worst_slack merges the corners
foreach corner $::env(CORNERS) {
  foreach path {max min} {
    set slack [sta::worst_slack -corner $corner -$path]
    puts [format "recolo corner %s %s slack %.2f ps" $corner $path $slack]
  }
}
