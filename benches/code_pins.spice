* ---------------------------------------------------------------------------
* code_pins.spice  range pins to VDD or VSS through 10 kohm
* ---------------------------------------------------------------------------

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
RC0   code0 vdd   {10k + 1e12*(1-bit0)}
RC0L  code0 0     {10k + 1e12*bit0}
RC1   code1 vdd   {10k + 1e12*(1-bit1)}
RC1L  code1 0     {10k + 1e12*bit1}
RC2   code2 vdd   {10k + 1e12*(1-bit2)}
RC2L  code2 0     {10k + 1e12*bit2}
RC3   code3 vdd   {10k + 1e12*(1-bit3)}
RC3L  code3 0     {10k + 1e12*bit3}
