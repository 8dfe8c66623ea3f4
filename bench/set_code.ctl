* Set the code pins of the repeater and of its load to $code, included inside a
* .control block.
* The code sources are altered in place: a reset would rebuild every device of the
* extracted stages, which takes longer than the analysis that follows. Each
* repeater's pins swing from 0 to its own supply's settled value.
let code_bit0 = $code % 2
let code_bit1 = floor($code / 2) % 2
let code_bit2 = floor($code / 4) % 2
let code_bit3 = floor($code / 8) % 2

let code_level = @vdd[dc]
alter vd0 dc = code_bit0 * code_level
alter vd1 dc = code_bit1 * code_level
alter vd2 dc = code_bit2 * code_level
alter vd3 dc = code_bit3 * code_level

let code_level = @vddl[dc]
alter vl0 dc = code_bit0 * code_level
alter vl1 dc = code_bit1 * code_level
alter vl2 dc = code_bit2 * code_level
alter vl3 dc = code_bit3 * code_level
