magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 1878 582
<< pwell >>
rect 121 -17 155 17
<< nmos >>
rect 84 47 114 131
rect 303 47 333 131
rect 399 47 429 131
rect 537 47 567 131
rect 675 47 705 131
rect 813 47 843 131
rect 909 47 939 157
rect 1047 47 1077 131
rect 1185 47 1215 131
rect 1323 47 1353 131
rect 1419 47 1449 157
rect 1638 47 1668 177
<< pmos >>
rect 813 342 843 470
rect 909 302 939 470
rect 1323 342 1353 470
rect 1419 302 1449 470
<< pmoshvt >>
rect 84 369 114 497
rect 303 369 333 497
rect 399 369 429 497
rect 537 413 567 497
rect 675 413 705 497
rect 1047 413 1077 497
rect 1185 413 1215 497
rect 1638 297 1668 497
<< ndiff >>
rect 859 131 909 157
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
rect 705 110 813 131
rect 705 76 742 110
rect 776 76 813 110
rect 705 47 813 76
rect 843 93 909 131
rect 843 59 859 93
rect 893 59 909 93
rect 843 47 909 59
rect 939 131 993 157
rect 1369 131 1419 157
rect 939 110 1047 131
rect 939 76 976 110
rect 1010 76 1047 110
rect 939 47 1047 76
rect 1077 110 1185 131
rect 1077 76 1114 110
rect 1148 76 1185 110
rect 1077 47 1185 76
rect 1215 110 1323 131
rect 1215 76 1252 110
rect 1286 76 1323 110
rect 1215 47 1323 76
rect 1353 93 1419 131
rect 1353 59 1369 93
rect 1403 59 1419 93
rect 1353 47 1419 59
rect 1449 123 1528 157
rect 1449 89 1486 123
rect 1520 89 1528 123
rect 1449 47 1528 89
rect 1582 93 1638 177
rect 1582 59 1590 93
rect 1624 59 1638 93
rect 1582 47 1638 59
rect 1668 133 1724 177
rect 1668 99 1682 133
rect 1716 99 1724 133
rect 1668 47 1724 99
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
rect 567 468 675 497
rect 567 434 604 468
rect 638 434 675 468
rect 567 413 675 434
rect 705 470 759 497
rect 993 470 1047 497
rect 705 458 813 470
rect 705 424 742 458
rect 776 424 813 458
rect 705 413 813 424
rect 429 369 483 413
rect 759 342 813 413
rect 843 458 909 470
rect 843 424 859 458
rect 893 424 909 458
rect 843 342 909 424
rect 859 302 909 342
rect 939 458 1047 470
rect 939 424 976 458
rect 1010 424 1047 458
rect 939 413 1047 424
rect 1077 468 1185 497
rect 1077 434 1114 468
rect 1148 434 1185 468
rect 1077 413 1185 434
rect 1215 470 1269 497
rect 1582 485 1638 497
rect 1215 458 1323 470
rect 1215 424 1252 458
rect 1286 424 1323 458
rect 1215 413 1323 424
rect 939 302 993 413
rect 1269 342 1323 413
rect 1353 458 1419 470
rect 1353 424 1369 458
rect 1403 424 1419 458
rect 1353 342 1419 424
rect 1369 302 1419 342
rect 1449 437 1528 470
rect 1449 403 1486 437
rect 1520 403 1528 437
rect 1449 369 1528 403
rect 1449 335 1486 369
rect 1520 335 1528 369
rect 1449 302 1528 335
rect 1582 451 1590 485
rect 1624 451 1638 485
rect 1582 297 1638 451
rect 1668 444 1724 497
rect 1668 410 1682 444
rect 1716 410 1724 444
rect 1668 376 1724 410
rect 1668 342 1682 376
rect 1716 342 1724 376
rect 1668 297 1724 342
<< ndiffc >>
rect 36 59 70 93
rect 128 76 162 110
rect 232 76 266 110
rect 349 59 383 93
rect 466 76 500 110
rect 604 76 638 110
rect 742 76 776 110
rect 859 59 893 93
rect 976 76 1010 110
rect 1114 76 1148 110
rect 1252 76 1286 110
rect 1369 59 1403 93
rect 1486 89 1520 123
rect 1590 59 1624 93
rect 1682 99 1716 133
<< pdiffc >>
rect 36 451 70 485
rect 128 412 162 446
rect 232 412 266 446
rect 349 451 383 485
rect 466 434 500 468
rect 604 434 638 468
rect 742 424 776 458
rect 859 424 893 458
rect 976 424 1010 458
rect 1114 434 1148 468
rect 1252 424 1286 458
rect 1369 424 1403 458
rect 1486 403 1520 437
rect 1486 335 1520 369
rect 1590 451 1624 485
rect 1682 410 1716 444
rect 1682 342 1716 376
<< poly >>
rect 84 497 114 523
rect 303 497 333 523
rect 399 497 429 523
rect 537 497 567 523
rect 675 497 705 523
rect 1047 497 1077 523
rect 1185 497 1215 523
rect 1638 497 1668 523
rect 813 470 843 496
rect 909 470 939 496
rect 537 376 567 413
rect 675 376 705 413
rect 84 219 114 369
rect 303 219 333 369
rect 399 219 429 369
rect 519 366 585 376
rect 519 332 535 366
rect 569 332 585 366
rect 519 322 585 332
rect 657 366 723 376
rect 657 332 673 366
rect 707 332 723 366
rect 657 322 723 332
rect 813 264 843 342
rect 1323 470 1353 496
rect 1419 470 1449 496
rect 1047 376 1077 413
rect 1185 376 1215 413
rect 1029 366 1095 376
rect 1029 332 1045 366
rect 1079 332 1095 366
rect 1029 322 1095 332
rect 1167 366 1233 376
rect 1167 332 1183 366
rect 1217 332 1233 366
rect 1167 322 1233 332
rect 909 264 939 302
rect 1323 264 1353 342
rect 1419 264 1449 302
rect 1638 265 1668 297
rect 801 248 855 264
rect 49 203 114 219
rect 49 169 59 203
rect 93 169 114 203
rect 49 153 114 169
rect 291 203 345 219
rect 291 169 301 203
rect 335 169 345 203
rect 291 153 345 169
rect 387 203 441 219
rect 801 214 811 248
rect 845 214 855 248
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
rect 801 198 855 214
rect 897 248 951 264
rect 897 214 907 248
rect 941 214 951 248
rect 897 198 951 214
rect 1311 248 1365 264
rect 1311 214 1321 248
rect 1355 214 1365 248
rect 1029 203 1095 213
rect 657 159 723 169
rect 84 131 114 153
rect 303 131 333 153
rect 399 131 429 153
rect 537 131 567 159
rect 675 131 705 159
rect 813 131 843 198
rect 909 157 939 198
rect 1029 169 1045 203
rect 1079 169 1095 203
rect 1029 159 1095 169
rect 1167 203 1233 213
rect 1167 169 1183 203
rect 1217 169 1233 203
rect 1311 198 1365 214
rect 1407 248 1461 264
rect 1407 214 1417 248
rect 1451 214 1461 248
rect 1407 198 1461 214
rect 1603 249 1668 265
rect 1603 215 1613 249
rect 1647 215 1668 249
rect 1603 199 1668 215
rect 1167 159 1233 169
rect 1047 131 1077 159
rect 1185 131 1215 159
rect 1323 131 1353 198
rect 1419 157 1449 198
rect 1638 177 1668 199
rect 84 21 114 47
rect 303 21 333 47
rect 399 21 429 47
rect 537 21 567 47
rect 675 21 705 47
rect 813 21 843 47
rect 909 21 939 47
rect 1047 21 1077 47
rect 1185 21 1215 47
rect 1323 21 1353 47
rect 1419 21 1449 47
rect 1638 21 1668 47
<< polycont >>
rect 535 332 569 366
rect 673 332 707 366
rect 1045 332 1079 366
rect 1183 332 1217 366
rect 59 169 93 203
rect 301 169 335 203
rect 811 214 845 248
rect 397 169 431 203
rect 535 169 569 203
rect 673 169 707 203
rect 907 214 941 248
rect 1321 214 1355 248
rect 1045 169 1079 203
rect 1183 169 1217 203
rect 1417 214 1451 248
rect 1613 215 1647 249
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
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 20 485 86 527
rect 20 451 36 485
rect 70 451 86 485
rect 333 485 399 527
rect 128 446 162 462
rect 29 219 63 330
rect 128 282 162 412
rect 29 203 93 219
rect 29 169 59 203
rect 29 153 93 169
rect 128 110 162 248
rect 20 59 36 93
rect 70 59 86 93
rect 128 60 162 76
rect 232 459 266 462
rect 333 451 349 485
rect 383 451 399 485
rect 466 468 500 484
rect 232 119 266 412
rect 604 468 638 484
rect 301 203 335 248
rect 301 153 335 169
rect 397 203 431 347
rect 397 153 431 169
rect 466 110 500 434
rect 535 366 569 425
rect 535 316 569 332
rect 535 203 569 248
rect 535 153 569 169
rect 604 203 638 434
rect 742 458 776 474
rect 843 458 909 527
rect 843 424 859 458
rect 893 424 909 458
rect 976 458 1010 474
rect 673 366 707 382
rect 673 288 707 332
rect 232 60 266 76
rect 20 17 86 59
rect 333 59 349 93
rect 383 59 399 93
rect 466 60 500 76
rect 604 110 638 169
rect 673 203 707 219
rect 673 119 707 169
rect 742 110 776 424
rect 976 362 1010 424
rect 1114 468 1148 484
rect 811 248 845 328
rect 811 198 845 214
rect 907 248 941 264
rect 907 203 941 214
rect 604 60 638 76
rect 976 110 1010 328
rect 1045 366 1079 382
rect 1045 288 1079 332
rect 742 60 776 76
rect 333 17 399 59
rect 843 59 859 93
rect 893 59 909 93
rect 1045 203 1079 219
rect 1045 119 1079 169
rect 1114 203 1148 434
rect 1183 366 1217 425
rect 1183 316 1217 332
rect 1252 458 1286 474
rect 1353 458 1419 527
rect 1353 424 1369 458
rect 1403 424 1419 458
rect 1574 485 1640 527
rect 1486 437 1520 453
rect 1574 451 1590 485
rect 1624 451 1640 485
rect 1114 110 1148 169
rect 1183 203 1217 248
rect 1183 153 1217 169
rect 976 60 1010 76
rect 1114 60 1148 76
rect 1252 110 1286 424
rect 1486 369 1520 403
rect 1321 248 1355 328
rect 1321 198 1355 214
rect 1417 248 1451 264
rect 1417 203 1451 214
rect 1486 249 1520 328
rect 1682 444 1716 460
rect 1682 376 1716 410
rect 1613 249 1647 265
rect 1486 215 1613 249
rect 1486 123 1520 215
rect 1613 199 1647 215
rect 1252 60 1286 76
rect 843 17 909 59
rect 1353 59 1369 93
rect 1403 59 1419 93
rect 1682 133 1716 342
rect 1486 73 1520 89
rect 1353 17 1419 59
rect 1574 59 1590 93
rect 1624 59 1640 93
rect 1682 83 1716 99
rect 1574 17 1640 59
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
rect 1719 -17 1777 17
rect 1811 -17 1840 17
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
rect 1777 527 1811 561
rect 128 248 162 282
rect 232 446 266 459
rect 232 425 266 446
rect 301 248 335 282
rect 232 110 266 119
rect 232 85 266 110
rect 535 425 569 459
rect 535 248 569 282
rect 673 254 707 288
rect 604 169 638 203
rect 673 85 707 119
rect 811 328 845 362
rect 976 328 1010 362
rect 907 169 941 203
rect 1045 254 1079 288
rect 1045 85 1079 119
rect 1183 425 1217 459
rect 1114 169 1148 203
rect 1183 248 1217 282
rect 1321 328 1355 362
rect 1486 335 1520 362
rect 1486 328 1520 335
rect 1417 169 1451 203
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
rect 1777 -17 1811 17
<< metal1 >>
rect 0 561 1840 592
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
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 0 496 1840 527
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
rect 1171 459 1229 465
rect 1171 456 1183 459
rect 569 428 1183 456
rect 569 425 581 428
rect 523 419 581 425
rect 1171 425 1183 428
rect 1217 425 1229 459
rect 1171 419 1229 425
rect 332 322 496 368
rect 799 362 1022 368
rect 799 328 811 362
rect 845 328 976 362
rect 1010 328 1022 362
rect 799 322 1022 328
rect 1309 362 1532 368
rect 1309 328 1321 362
rect 1355 328 1486 362
rect 1520 328 1532 362
rect 1309 322 1532 328
rect 332 294 360 322
rect 116 282 360 294
rect 116 248 128 282
rect 162 248 301 282
rect 335 248 360 282
rect 116 242 360 248
rect 468 294 496 322
rect 468 288 1229 294
rect 468 282 673 288
rect 468 248 535 282
rect 569 254 673 282
rect 707 254 1045 288
rect 1079 282 1229 288
rect 1079 254 1183 282
rect 569 248 1183 254
rect 1217 248 1229 282
rect 468 242 1229 248
rect 592 203 953 209
rect 592 169 604 203
rect 638 169 907 203
rect 941 169 953 203
rect 592 163 953 169
rect 1102 203 1463 209
rect 1102 169 1114 203
rect 1148 169 1417 203
rect 1451 169 1463 203
rect 1102 163 1463 169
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
rect 1033 119 1091 125
rect 1033 116 1045 119
rect 707 88 1045 116
rect 707 85 719 88
rect 661 79 719 85
rect 1033 85 1045 88
rect 1079 85 1091 119
rect 1033 79 1091 85
rect 0 17 1840 48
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
rect 1719 -17 1777 17
rect 1811 -17 1840 17
rect 0 -48 1840 -17
<< labels >>
rlabel locali 29 220 63 254 0 CLK
port 1 nsew signal input
rlabel locali 397 220 431 254 0 D
port 2 nsew signal input
rlabel locali 1682 220 1716 254 0 Q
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
rlabel locali 742 300 776 316 0 mc
rlabel locali 976 300 1010 316 0 mb
rlabel locali 1114 300 1148 316 0 sa
rlabel locali 1252 300 1286 316 0 sc
rlabel locali 1486 300 1520 316 0 sb
<< properties >>
string FIXED_BBOX 0 0 1840 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 506 1840 582 0 250 741 506 1011 250 1251 506 1602 250 1840 506
string MASKHINTS_NPC 515 269 589 386 653 269 727 386 1025 269 1099 386 1163 269 1237 386 0 195 1840 269
string MASKHINTS_NSDM 0 -38 1840 203
string MASKHINTS_PSDM 0 271 1840 582
string MASKHINTS_STDCELL 0 0 1840 544
<< end >>
