# Block shares of the integrated output noise

# Collect every integrated output-noise entry
# A name can appear twice (two flicker generators of one PSP device), so powers add.
/^onoise_total_/ {
  split($0, field, " = ")
  if (field[2] !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?[ \t]*$/) {
    print "noise_share.awk: line " NR " holds no number" > "/dev/stderr"
    garbled = 1
    exit 1
  }
  name = substr(field[1], 14)
  sub(/ +$/, "", name)
  power[name] += field[2] * field[2]
  count++
}

# Drop every entry that another entry extends with an underscore
# The device totals of the OSDI models are not the sum of their generators, so only the
# generators (or the total of a device that lists none) are summed.
END {
  if (garbled) exit 1
  if (raw == "") {
    print "noise_share.awk: no output file (-v raw=FILE)" > "/dev/stderr"
    exit 1
  }
  if (count == 0) {
    print "noise_share.awk: no device noise in the input" > "/dev/stderr"
    exit 1
  }
  for (name in power) {
    rest = name
    while ((position = index(rest, "_")) > 0) {
      prefix = substr(name, 1, length(name) - length(rest) + position - 1)
      if (prefix in power) parent[prefix] = 1
      rest = substr(rest, position + 1)
    }
  }

  # Sum the generators by block
  split("buffer error_amp core trim_array startup level_shift other", blocks, " ")
  for (b = 1; b <= 7; b++) total[blocks[b]] = 0
  for (name in power) {
    if (name in parent) continue
    if (name ~ /^[a-z]\.x1\.xbuf\./) block = "buffer"
    else if (name ~ /^[a-z]\.x1\.xref\.xea\./) block = "error_amp"
    else if (name ~ /^[a-z]\.x1\.xref\.xcore\./) block = "core"
    else if (name ~ /^[a-z]\.x1\.xref\.xtc\./) block = "core"
    else if (name ~ /^[a-z]\.x1\.xref\.xtrim\./) block = "trim_array"
    else if (name ~ /^[a-z]\.x1\.xref\.xsu\./) block = "startup"
    else if (name ~ /^[a-z]\.x1\.xref\.xls\./) block = "level_shift"
    else block = "other"
    total[block] += power[name]
  }

  # Write one point of an ASCII raw file for ngspice's load
  print "Title: noise shares" > raw
  print "Date: none" > raw
  print "Plotname: shares" > raw
  print "Flags: real" > raw
  print "No. Variables: 7" > raw
  print "No. Points: 1" > raw
  print "Variables:" > raw
  for (b = 1; b <= 7; b++) printf "\t%d\tshare_%s\tvoltage\n", b - 1, blocks[b] > raw
  print "Values:" > raw
  for (b = 1; b <= 7; b++) printf "%s\t%.10e\n", (b == 1 ? " 0" : ""), sqrt(total[blocks[b]]) > raw
}
