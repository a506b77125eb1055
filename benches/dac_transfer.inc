* TRANSFER
* The current sunk from iout at each word b3..b0 in uA, which the loop model
* takes as its divider (haultrim loopcheck --transfers).
let sunk_ua_0111 = sunk[0]*1e6
echo "sunk_ua_0111 = $&sunk_ua_0111"
let sunk_ua_0110 = sunk[1]*1e6
echo "sunk_ua_0110 = $&sunk_ua_0110"
let sunk_ua_0101 = sunk[2]*1e6
echo "sunk_ua_0101 = $&sunk_ua_0101"
let sunk_ua_0100 = sunk[3]*1e6
echo "sunk_ua_0100 = $&sunk_ua_0100"
let sunk_ua_0011 = sunk[4]*1e6
echo "sunk_ua_0011 = $&sunk_ua_0011"
let sunk_ua_0010 = sunk[5]*1e6
echo "sunk_ua_0010 = $&sunk_ua_0010"
let sunk_ua_0001 = sunk[6]*1e6
echo "sunk_ua_0001 = $&sunk_ua_0001"
let sunk_ua_0000 = sunk[7]*1e6
echo "sunk_ua_0000 = $&sunk_ua_0000"
let sunk_ua_1000 = sunk[8]*1e6
echo "sunk_ua_1000 = $&sunk_ua_1000"
let sunk_ua_1001 = sunk[9]*1e6
echo "sunk_ua_1001 = $&sunk_ua_1001"
let sunk_ua_1010 = sunk[10]*1e6
echo "sunk_ua_1010 = $&sunk_ua_1010"
let sunk_ua_1011 = sunk[11]*1e6
echo "sunk_ua_1011 = $&sunk_ua_1011"
let sunk_ua_1100 = sunk[12]*1e6
echo "sunk_ua_1100 = $&sunk_ua_1100"
let sunk_ua_1101 = sunk[13]*1e6
echo "sunk_ua_1101 = $&sunk_ua_1101"
let sunk_ua_1110 = sunk[14]*1e6
echo "sunk_ua_1110 = $&sunk_ua_1110"
let sunk_ua_1111 = sunk[15]*1e6
echo "sunk_ua_1111 = $&sunk_ua_1111"
