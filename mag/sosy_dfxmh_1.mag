magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 121 -17 155 17
<< nmos >>
rect 84 47 114 131
rect 303 47 333 131
rect 399 47 429 131
rect 537 47 567 131
rect 675 47 705 131
rect 804 47 834 175
rect 900 47 930 175
rect 1038 47 1068 131
rect 1176 47 1206 131
rect 1305 47 1335 175
rect 1401 47 1431 175
rect 1620 47 1650 177
<< pmos >>
rect 675 386 705 470
rect 804 302 834 470
rect 900 302 930 470
rect 1176 386 1206 470
rect 1305 302 1335 470
rect 1401 302 1431 470
<< pmoshvt >>
rect 84 369 114 497
rect 303 369 333 497
rect 399 369 429 497
rect 537 413 567 497
rect 1038 413 1068 497
rect 1620 297 1650 497
<< ndiff >>
rect 754 131 804 175
rect 28 93 84 131
rect 28 59 36 93
rect 70 59 84 93
rect 28 47 84 59
rect 114 110 170 131
rect 114 76 128 110
rect 162 76 170 110
rect 114 47 170 76
rect 224 110 303 131
rect 224 76 232 110
rect 266 76 303 110
rect 224 47 303 76
rect 333 93 399 131
rect 333 59 349 93
rect 383 59 399 93
rect 333 47 399 59
rect 429 110 537 131
rect 429 76 466 110
rect 500 76 537 110
rect 429 47 537 76
rect 567 110 675 131
rect 567 76 604 110
rect 638 76 675 110
rect 567 47 675 76
rect 705 47 804 131
rect 834 93 900 175
rect 834 59 850 93
rect 884 59 900 93
rect 834 47 900 59
rect 930 131 984 175
rect 1255 131 1305 175
rect 930 110 1038 131
rect 930 76 967 110
rect 1001 76 1038 110
rect 930 47 1038 76
rect 1068 110 1176 131
rect 1068 76 1105 110
rect 1139 76 1176 110
rect 1068 47 1176 76
rect 1206 47 1305 131
rect 1335 93 1401 175
rect 1335 59 1351 93
rect 1385 59 1401 93
rect 1335 47 1401 59
rect 1431 132 1510 175
rect 1431 98 1468 132
rect 1502 98 1510 132
rect 1431 47 1510 98
rect 1564 93 1620 177
rect 1564 59 1572 93
rect 1606 59 1620 93
rect 1564 47 1620 59
rect 1650 133 1706 177
rect 1650 99 1664 133
rect 1698 99 1706 133
rect 1650 47 1706 99
<< pdiff >>
rect 28 485 84 497
rect 28 451 36 485
rect 70 451 84 485
rect 28 369 84 451
rect 114 446 170 497
rect 114 412 128 446
rect 162 412 170 446
rect 114 369 170 412
rect 224 446 303 497
rect 224 412 232 446
rect 266 412 303 446
rect 224 369 303 412
rect 333 485 399 497
rect 333 451 349 485
rect 383 451 399 485
rect 333 369 399 451
rect 429 468 537 497
rect 429 434 466 468
rect 500 434 537 468
rect 429 413 537 434
rect 567 470 621 497
rect 984 470 1038 497
rect 567 458 675 470
rect 567 424 604 458
rect 638 424 675 458
rect 567 413 675 424
rect 429 369 483 413
rect 621 386 675 413
rect 705 386 804 470
rect 754 302 804 386
rect 834 458 900 470
rect 834 424 850 458
rect 884 424 900 458
rect 834 302 900 424
rect 930 458 1038 470
rect 930 424 967 458
rect 1001 424 1038 458
rect 930 413 1038 424
rect 1068 470 1122 497
rect 1564 485 1620 497
rect 1068 458 1176 470
rect 1068 424 1105 458
rect 1139 424 1176 458
rect 1068 413 1176 424
rect 930 302 984 413
rect 1122 386 1176 413
rect 1206 386 1305 470
rect 1255 302 1305 386
rect 1335 458 1401 470
rect 1335 424 1351 458
rect 1385 424 1401 458
rect 1335 302 1401 424
rect 1431 437 1510 470
rect 1431 403 1468 437
rect 1502 403 1510 437
rect 1431 369 1510 403
rect 1431 335 1468 369
rect 1502 335 1510 369
rect 1431 302 1510 335
rect 1564 451 1572 485
rect 1606 451 1620 485
rect 1564 297 1620 451
rect 1650 444 1706 497
rect 1650 410 1664 444
rect 1698 410 1706 444
rect 1650 376 1706 410
rect 1650 342 1664 376
rect 1698 342 1706 376
rect 1650 297 1706 342
<< ndiffc >>
rect 36 59 70 93
rect 128 76 162 110
rect 232 76 266 110
rect 349 59 383 93
rect 466 76 500 110
rect 604 76 638 110
rect 850 59 884 93
rect 967 76 1001 110
rect 1105 76 1139 110
rect 1351 59 1385 93
rect 1468 98 1502 132
rect 1572 59 1606 93
rect 1664 99 1698 133
<< pdiffc >>
rect 36 451 70 485
rect 128 412 162 446
rect 232 412 266 446
rect 349 451 383 485
rect 466 434 500 468
rect 604 424 638 458
rect 850 424 884 458
rect 967 424 1001 458
rect 1105 424 1139 458
rect 1351 424 1385 458
rect 1468 403 1502 437
rect 1468 335 1502 369
rect 1572 451 1606 485
rect 1664 410 1698 444
rect 1664 342 1698 376
<< poly >>
rect 84 497 114 523
rect 303 497 333 523
rect 399 497 429 523
rect 537 497 567 523
rect 1038 497 1068 523
rect 1620 497 1650 523
rect 675 470 705 496
rect 804 470 834 496
rect 900 470 930 496
rect 537 376 567 413
rect 84 219 114 369
rect 303 219 333 369
rect 399 219 429 369
rect 519 366 585 376
rect 519 332 535 366
rect 569 332 585 366
rect 675 349 705 386
rect 519 322 585 332
rect 657 339 723 349
rect 657 305 673 339
rect 707 305 723 339
rect 657 295 723 305
rect 1176 470 1206 496
rect 1305 470 1335 496
rect 1401 470 1431 496
rect 1038 376 1068 413
rect 1020 366 1086 376
rect 1020 332 1036 366
rect 1070 332 1086 366
rect 1176 349 1206 386
rect 1020 322 1086 332
rect 1158 339 1224 349
rect 1158 305 1174 339
rect 1208 305 1224 339
rect 804 264 834 302
rect 900 264 930 302
rect 1158 295 1224 305
rect 1305 264 1335 302
rect 1401 264 1431 302
rect 1620 265 1650 297
rect 792 248 846 264
rect 49 203 114 219
rect 49 169 59 203
rect 93 169 114 203
rect 49 153 114 169
rect 291 203 345 219
rect 291 169 301 203
rect 335 169 345 203
rect 291 153 345 169
rect 387 203 441 219
rect 792 214 802 248
rect 836 214 846 248
rect 387 169 397 203
rect 431 169 441 203
rect 387 153 441 169
rect 519 203 585 213
rect 519 169 535 203
rect 569 169 585 203
rect 519 159 585 169
rect 657 203 723 213
rect 657 169 673 203
rect 707 169 723 203
rect 792 198 846 214
rect 888 248 942 264
rect 888 214 898 248
rect 932 214 942 248
rect 888 198 942 214
rect 1293 248 1347 264
rect 1293 214 1303 248
rect 1337 214 1347 248
rect 1020 203 1086 213
rect 804 175 834 198
rect 900 175 930 198
rect 657 159 723 169
rect 84 131 114 153
rect 303 131 333 153
rect 399 131 429 153
rect 537 131 567 159
rect 675 131 705 159
rect 1020 169 1036 203
rect 1070 169 1086 203
rect 1020 159 1086 169
rect 1158 203 1224 213
rect 1158 169 1174 203
rect 1208 169 1224 203
rect 1293 198 1347 214
rect 1389 248 1443 264
rect 1389 214 1399 248
rect 1433 214 1443 248
rect 1389 198 1443 214
rect 1585 249 1650 265
rect 1585 215 1595 249
rect 1629 215 1650 249
rect 1585 199 1650 215
rect 1305 175 1335 198
rect 1401 175 1431 198
rect 1620 177 1650 199
rect 1158 159 1224 169
rect 1038 131 1068 159
rect 1176 131 1206 159
rect 84 21 114 47
rect 303 21 333 47
rect 399 21 429 47
rect 537 21 567 47
rect 675 21 705 47
rect 804 21 834 47
rect 900 21 930 47
rect 1038 21 1068 47
rect 1176 21 1206 47
rect 1305 21 1335 47
rect 1401 21 1431 47
rect 1620 21 1650 47
<< polycont >>
rect 535 332 569 366
rect 673 305 707 339
rect 1036 332 1070 366
rect 1174 305 1208 339
rect 59 169 93 203
rect 301 169 335 203
rect 802 214 836 248
rect 397 169 431 203
rect 535 169 569 203
rect 673 169 707 203
rect 898 214 932 248
rect 1303 214 1337 248
rect 1036 169 1070 203
rect 1174 169 1208 203
rect 1399 214 1433 248
rect 1595 215 1629 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 20 485 86 527
rect 20 451 36 485
rect 70 451 86 485
rect 333 485 399 527
rect 128 446 162 462
rect 128 362 162 412
rect 29 219 63 330
rect 29 203 93 219
rect 29 169 59 203
rect 29 153 93 169
rect 128 110 162 328
rect 20 59 36 93
rect 70 59 86 93
rect 128 60 162 76
rect 232 459 266 462
rect 333 451 349 485
rect 383 451 399 485
rect 466 468 500 484
rect 232 119 266 412
rect 301 203 335 328
rect 301 153 335 169
rect 397 203 431 347
rect 397 153 431 169
rect 466 110 500 434
rect 535 366 569 425
rect 535 316 569 332
rect 604 458 638 474
rect 834 458 900 527
rect 834 424 850 458
rect 884 424 900 458
rect 967 458 1001 474
rect 535 203 569 248
rect 535 153 569 169
rect 604 203 638 424
rect 967 362 1001 424
rect 1105 458 1139 474
rect 673 339 707 355
rect 673 288 707 305
rect 802 248 836 328
rect 232 60 266 76
rect 20 17 86 59
rect 333 59 349 93
rect 383 59 399 93
rect 466 60 500 76
rect 604 110 638 169
rect 673 203 707 219
rect 802 198 836 214
rect 898 248 932 264
rect 898 203 932 214
rect 673 119 707 169
rect 967 110 1001 328
rect 1036 366 1070 382
rect 1036 288 1070 332
rect 604 60 638 76
rect 333 17 399 59
rect 834 59 850 93
rect 884 59 900 93
rect 1036 203 1070 219
rect 1036 119 1070 169
rect 1105 119 1139 424
rect 1174 339 1208 425
rect 1335 458 1401 527
rect 1335 424 1351 458
rect 1385 424 1401 458
rect 1556 485 1622 527
rect 1468 437 1502 453
rect 1556 451 1572 485
rect 1606 451 1622 485
rect 1468 369 1502 403
rect 1174 289 1208 305
rect 1303 248 1337 328
rect 1174 203 1208 219
rect 1303 198 1337 214
rect 1399 248 1433 264
rect 1399 203 1433 214
rect 1468 249 1502 328
rect 1664 444 1719 460
rect 1698 410 1719 444
rect 1664 376 1719 410
rect 1698 342 1719 376
rect 1595 249 1629 265
rect 1468 215 1595 249
rect 1174 153 1208 169
rect 1468 132 1502 215
rect 1595 199 1629 215
rect 1105 110 1238 119
rect 967 60 1001 76
rect 1139 85 1238 110
rect 1105 60 1139 76
rect 834 17 900 59
rect 1335 59 1351 93
rect 1385 59 1401 93
rect 1468 82 1502 98
rect 1664 133 1719 342
rect 1698 99 1719 133
rect 1335 17 1401 59
rect 1556 59 1572 93
rect 1606 59 1622 93
rect 1664 83 1719 99
rect 1556 17 1622 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1748 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 128 328 162 362
rect 232 446 266 459
rect 232 425 266 446
rect 301 328 335 362
rect 232 110 266 119
rect 232 85 266 110
rect 535 425 569 459
rect 535 248 569 282
rect 673 254 707 288
rect 802 328 836 362
rect 967 328 1001 362
rect 604 169 638 203
rect 898 169 932 203
rect 673 85 707 119
rect 1036 254 1070 288
rect 1036 85 1070 119
rect 1174 425 1208 459
rect 1303 328 1337 362
rect 1468 335 1502 362
rect 1468 328 1502 335
rect 1174 169 1208 203
rect 1399 169 1433 203
rect 1238 85 1272 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
<< metal1 >>
rect 0 561 1748 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 0 496 1748 527
rect 220 459 278 465
rect 220 425 232 459
rect 266 456 278 459
rect 523 459 581 465
rect 523 456 535 459
rect 266 428 535 456
rect 266 425 278 428
rect 220 419 278 425
rect 523 425 535 428
rect 569 456 581 459
rect 1162 459 1220 465
rect 1162 456 1174 459
rect 569 428 1174 456
rect 569 425 581 428
rect 523 419 581 425
rect 1162 425 1174 428
rect 1208 425 1220 459
rect 1162 419 1220 425
rect 116 362 496 368
rect 116 328 128 362
rect 162 328 301 362
rect 335 328 496 362
rect 116 322 496 328
rect 790 362 1013 368
rect 790 328 802 362
rect 836 328 967 362
rect 1001 328 1013 362
rect 790 322 1013 328
rect 1291 362 1514 368
rect 1291 328 1303 362
rect 1337 328 1468 362
rect 1502 328 1514 362
rect 1291 322 1514 328
rect 468 294 496 322
rect 468 288 1220 294
rect 468 282 673 288
rect 468 248 535 282
rect 569 254 673 282
rect 707 254 1036 288
rect 1070 254 1220 288
rect 569 248 1220 254
rect 468 242 1220 248
rect 592 203 944 209
rect 592 169 604 203
rect 638 169 898 203
rect 932 169 944 203
rect 592 163 944 169
rect 1162 203 1220 242
rect 1162 169 1174 203
rect 1208 169 1220 203
rect 1162 163 1220 169
rect 1248 203 1445 209
rect 1248 169 1399 203
rect 1433 169 1445 203
rect 1248 163 1445 169
rect 1248 125 1284 163
rect 220 119 278 125
rect 220 85 232 119
rect 266 116 278 119
rect 661 119 719 125
rect 661 116 673 119
rect 266 88 673 116
rect 266 85 278 88
rect 220 79 278 85
rect 661 85 673 88
rect 707 116 719 119
rect 1024 119 1082 125
rect 1024 116 1036 119
rect 707 88 1036 116
rect 707 85 719 88
rect 661 79 719 85
rect 1024 85 1036 88
rect 1070 85 1082 119
rect 1024 79 1082 85
rect 1226 119 1284 125
rect 1226 85 1238 119
rect 1272 85 1284 119
rect 1226 79 1284 85
rect 0 17 1748 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
rlabel locali 29 220 63 254 0 CLK
port 1 nsew signal input
rlabel locali 397 220 431 254 0 D
port 2 nsew signal input
rlabel locali 1685 220 1719 254 0 Q
port 7 nsew signal output
rlabel metal1 29 -17 63 17 0 VGND
port 3 nsew ground bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 6 nsew power bidirectional
rlabel pwell 121 -17 155 17 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 121 527 155 561 0 VPB
port 5 nsew power bidirectional
rlabel locali 128 300 162 316 0 clkn
rlabel locali 232 300 266 316 0 clkp
rlabel locali 466 300 500 316 0 dn
rlabel locali 604 300 638 316 0 ma
rlabel locali 967 300 1001 316 0 mb
rlabel locali 1105 300 1139 316 0 sa
rlabel locali 1468 300 1502 316 0 sb
<< properties >>
string FIXED_BBOX 0 0 1748 544
string generator cells/sosy_dfxmh_1/layout.py
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 506 1748 582 0 250 603 506 1002 250 1104 506 1584 250 1748 506
string MASKHINTS_NPC 515 269 589 386 653 269 727 359 1016 269 1090 386 1154 269 1228 359 0 195 1748 269
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_STDCELL 0 0 1748 544
<< end >>
