* trim pins set from the parameters tos_code and tg_code (mid codes 32 and 16 unless the deck alters
* them), trim mode off, test pin open; each trim pin is driven to DVDD or ground through 1 kOhm.
* Included right after the converter parts, in place of the mid-code pins.
.param tos_code=32
.param tg_code=16
.func trimbit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
Vtos5 ntos5 0 {dvdd*trimbit(tos_code, 5)}
Rtos5 ntos5 tos5 1k
Vtos4 ntos4 0 {dvdd*trimbit(tos_code, 4)}
Rtos4 ntos4 tos4 1k
Vtos3 ntos3 0 {dvdd*trimbit(tos_code, 3)}
Rtos3 ntos3 tos3 1k
Vtos2 ntos2 0 {dvdd*trimbit(tos_code, 2)}
Rtos2 ntos2 tos2 1k
Vtos1 ntos1 0 {dvdd*trimbit(tos_code, 1)}
Rtos1 ntos1 tos1 1k
Vtos0 ntos0 0 {dvdd*trimbit(tos_code, 0)}
Rtos0 ntos0 tos0 1k
Vtg4 ntg4 0 {dvdd*trimbit(tg_code, 4)}
Rtg4 ntg4 tg4 1k
Vtg3 ntg3 0 {dvdd*trimbit(tg_code, 3)}
Rtg3 ntg3 tg3 1k
Vtg2 ntg2 0 {dvdd*trimbit(tg_code, 2)}
Rtg2 ntg2 tg2 1k
Vtg1 ntg1 0 {dvdd*trimbit(tg_code, 1)}
Rtg1 ntg1 tg1 1k
Vtg0 ntg0 0 {dvdd*trimbit(tg_code, 0)}
Rtg0 ntg0 tg0 1k
Ratest atest 0 1meg
