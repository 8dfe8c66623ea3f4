* Set the code pins to $code, included inside a .control block.
* The four code sources are altered in place: a reset would rebuild every device
* of the extracted stages, which takes longer than the analysis that follows.
* The pins swing from 0 to the supply's settled value.
let code_level = @vdd[dc]
let code_bit = $code % 2
alter vd0 dc = code_bit * code_level
let code_bit = floor($code / 2) % 2
alter vd1 dc = code_bit * code_level
let code_bit = floor($code / 4) % 2
alter vd2 dc = code_bit * code_level
let code_bit = floor($code / 8) % 2
alter vd3 dc = code_bit * code_level
