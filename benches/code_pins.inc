* Code pins from the integer parameter code, bit k on code<k>
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vcode8 code8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
vcode9 code9 0 {vdd*(floor(code/512) - 2*floor(code/1024))}
vcode10 code10 0 {vdd*(floor(code/1024) - 2*floor(code/2048))}
vcode11 code11 0 {vdd*(floor(code/2048) - 2*floor(code/4096))}
vcode12 code12 0 {vdd*(floor(code/4096) - 2*floor(code/8192))}
vcode13 code13 0 {vdd*(floor(code/8192) - 2*floor(code/16384))}
vcode14 code14 0 {vdd*(floor(code/16384) - 2*floor(code/32768))}
