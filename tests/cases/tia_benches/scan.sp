* scan case: Zt at every gain code at the corner
* ===========================================================================
* Put into a copy of the trim bench ahead of its .endc, so the scan runs in
* the same run, and on the same sample, as the search. zt_scan is printed
* once for each code from 0 to 31, only where IN is held at VREF at both
* test currents.

option temp = $&corner_temp
alter vdd dc = $&corner_vdd
foreach scan_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2 3 4
    let level = corner_vdd * (floor($scan_code / 2^$k) - 2 * floor($scan_code / 2^($k + 1)))
    alter vgain$k dc = $&level
  end
  dc ipd 0 10u 10u
  if vecmax(abs(v(in) - v(vref))) lt 10m
    let zt_scan = (v(out)[1] - v(out)[0]) / 10u
    print zt_scan
  end
end
