* trim pins of the converter testbenches, included right after the converter parts
* trim at mid codes (offset 32, gain 16), trim mode off, test pin open
Rtos5 dvdd tos5 1k
Rtos4 tos4 0 1k
Rtos3 tos3 0 1k
Rtos2 tos2 0 1k
Rtos1 tos1 0 1k
Rtos0 tos0 0 1k
Rtg4 dvdd tg4 1k
Rtg3 tg3 0 1k
Rtg2 tg2 0 1k
Rtg1 tg1 0 1k
Rtg0 tg0 0 1k
Ratest atest 0 1meg
