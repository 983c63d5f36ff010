* The select line bridges held at code by their output levels, whatever the logic drives.
* One parameter an altermod: ngspice 45 applies only the first of several. Line 0 of each
* set is active low.
let fine_index = code - 8 * floor(code / 8)
let coarse_index = floor(code / 8)
let line = 0
while line < 8
  let level = supply * ((line eq fine_index) ne (line eq 0))
  altermod fine_bridge$&line out_low=$&level
  altermod fine_bridge$&line out_high=$&level
  let line = line + 1
end
let line = 0
while line < 4
  let level = supply * ((line eq coarse_index) ne (line eq 0))
  altermod coarse_bridge$&line out_low=$&level
  altermod coarse_bridge$&line out_high=$&level
  let line = line + 1
end
