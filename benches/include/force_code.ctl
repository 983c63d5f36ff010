* The code bridges held at code by their output levels, whatever the logic drives
let bit = 0
while bit < 5
  let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  altermod code_bridge$&bit out_low=$&level out_high=$&level
  let bit = bit + 1
end
