* scan case: every trim code at 27 C and 3.3 V
* ===========================================================================
* Put into a copy of the trim bench ahead of its .endc, so the scan runs in
* the same run, and on the same sample, as the search. scan_uv is printed
* once for each code from 0 to 31, only where OUT is at its level.

option temp = 27
alter vdd dc = 3.3
foreach scan_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2 3 4
    let level = 3.3 * (floor($scan_code / 2^$k) - 2 * floor($scan_code / 2^($k + 1)))
    alter vtrim$k dc = $&level
  end
  op
  if abs(v(out) - v(inp)) lt 10m
    let scan_uv = (v(out) - v(inp)) * 1e6
    print scan_uv
  end
end
