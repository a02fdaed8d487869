* trim search, inserted by tilesizer size tia into each bench that needs it
* Z_T of each output from two operating points 1 uA apart, and the code whose mean Z_T
* lies closest to the target is kept
set zt_target = 5000
set code = 0
set bestcode = 4
set besterr = 1e30
while $code < 8
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  dc ipd 0 1u 1u
  let ztp = abs(v(outp)[1] - v(outp)[0])/1u
  let ztn = abs(v(outn)[1] - v(outn)[0])/1u
  let err = abs((ztp + ztn)/2 - $zt_target)
  if err < $besterr
    set besterr = "$&err"
    set bestcode = $code
  end
  let c = c + 1
  set code = "$&c"
end
let c = $bestcode
let bit0 = c - 2*floor(c/2)
let bit1 = floor(c/2) - 2*floor(c/4)
let bit2 = floor(c/4)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
reset
echo "trim_code = $bestcode"
