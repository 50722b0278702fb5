* Trim bits from the code
* The code is 32 trim5 + 16 trim4 + ... + trim0. trim5 is the range bit and weighs as much as trim4.
.param bit5={floor(code/32)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
