magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 2890 582
<< pwell >>
rect 121 -17 155 17
<< nmos >>
rect 84 47 114 177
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
rect 1641 47 1671 131
rect 1779 47 1809 131
rect 1908 47 1938 175
rect 2004 47 2034 175
rect 2142 47 2172 131
rect 2280 47 2310 131
rect 2409 47 2439 175
rect 2505 47 2535 175
rect 2724 47 2754 177
<< pmos >>
rect 675 386 705 470
rect 804 302 834 470
rect 900 302 930 470
rect 1176 386 1206 470
rect 1305 302 1335 470
rect 1401 302 1431 470
rect 1779 386 1809 470
rect 1908 302 1938 470
rect 2004 302 2034 470
rect 2280 386 2310 470
rect 2409 302 2439 470
rect 2505 302 2535 470
<< pmoshvt >>
rect 84 369 114 497
rect 303 297 333 497
rect 399 369 429 497
rect 537 413 567 497
rect 1038 413 1068 497
rect 1641 413 1671 497
rect 2142 413 2172 497
rect 2724 297 2754 497
<< ndiff >>
rect 28 93 84 177
rect 28 59 36 93
rect 70 59 84 93
rect 28 47 84 59
rect 114 133 170 177
rect 114 99 128 133
rect 162 99 170 133
rect 754 131 804 175
rect 114 47 170 99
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
rect 1431 131 1485 175
rect 1858 131 1908 175
rect 1431 110 1641 131
rect 1431 76 1468 110
rect 1502 76 1641 110
rect 1431 47 1641 76
rect 1671 110 1779 131
rect 1671 76 1708 110
rect 1742 76 1779 110
rect 1671 47 1779 76
rect 1809 47 1908 131
rect 1938 93 2004 175
rect 1938 59 1954 93
rect 1988 59 2004 93
rect 1938 47 2004 59
rect 2034 131 2088 175
rect 2359 131 2409 175
rect 2034 110 2142 131
rect 2034 76 2071 110
rect 2105 76 2142 110
rect 2034 47 2142 76
rect 2172 110 2280 131
rect 2172 76 2209 110
rect 2243 76 2280 110
rect 2172 47 2280 76
rect 2310 47 2409 131
rect 2439 93 2505 175
rect 2439 59 2455 93
rect 2489 59 2505 93
rect 2439 47 2505 59
rect 2535 132 2614 175
rect 2535 98 2572 132
rect 2606 98 2614 132
rect 2535 47 2614 98
rect 2668 93 2724 177
rect 2668 59 2676 93
rect 2710 59 2724 93
rect 2668 47 2724 59
rect 2754 133 2810 177
rect 2754 99 2768 133
rect 2802 99 2810 133
rect 2754 47 2810 99
<< pdiff >>
rect 28 485 84 497
rect 28 451 36 485
rect 70 451 84 485
rect 28 369 84 451
rect 114 446 170 497
rect 114 412 128 446
rect 162 412 170 446
rect 114 369 170 412
rect 224 444 303 497
rect 224 410 232 444
rect 266 410 303 444
rect 224 376 303 410
rect 224 342 232 376
rect 266 342 303 376
rect 224 297 303 342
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
rect 333 297 383 369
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
rect 1485 470 1641 497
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
rect 1431 458 1641 470
rect 1431 424 1468 458
rect 1502 424 1641 458
rect 1431 413 1641 424
rect 1671 470 1725 497
rect 2088 470 2142 497
rect 1671 458 1779 470
rect 1671 424 1708 458
rect 1742 424 1779 458
rect 1671 413 1779 424
rect 1431 302 1485 413
rect 1725 386 1779 413
rect 1809 386 1908 470
rect 1858 302 1908 386
rect 1938 458 2004 470
rect 1938 424 1954 458
rect 1988 424 2004 458
rect 1938 302 2004 424
rect 2034 458 2142 470
rect 2034 424 2071 458
rect 2105 424 2142 458
rect 2034 413 2142 424
rect 2172 470 2226 497
rect 2668 485 2724 497
rect 2172 458 2280 470
rect 2172 424 2209 458
rect 2243 424 2280 458
rect 2172 413 2280 424
rect 2034 302 2088 413
rect 2226 386 2280 413
rect 2310 386 2409 470
rect 2359 302 2409 386
rect 2439 458 2505 470
rect 2439 424 2455 458
rect 2489 424 2505 458
rect 2439 302 2505 424
rect 2535 437 2614 470
rect 2535 403 2572 437
rect 2606 403 2614 437
rect 2535 369 2614 403
rect 2535 335 2572 369
rect 2606 335 2614 369
rect 2535 302 2614 335
rect 2668 451 2676 485
rect 2710 451 2724 485
rect 2668 297 2724 451
rect 2754 444 2810 497
rect 2754 410 2768 444
rect 2802 410 2810 444
rect 2754 376 2810 410
rect 2754 342 2768 376
rect 2802 342 2810 376
rect 2754 297 2810 342
<< ndiffc >>
rect 36 59 70 93
rect 128 99 162 133
rect 232 76 266 110
rect 349 59 383 93
rect 466 76 500 110
rect 604 76 638 110
rect 850 59 884 93
rect 967 76 1001 110
rect 1105 76 1139 110
rect 1351 59 1385 93
rect 1468 76 1502 110
rect 1708 76 1742 110
rect 1954 59 1988 93
rect 2071 76 2105 110
rect 2209 76 2243 110
rect 2455 59 2489 93
rect 2572 98 2606 132
rect 2676 59 2710 93
rect 2768 99 2802 133
<< pdiffc >>
rect 36 451 70 485
rect 128 412 162 446
rect 232 410 266 444
rect 232 342 266 376
rect 349 451 383 485
rect 466 434 500 468
rect 604 424 638 458
rect 850 424 884 458
rect 967 424 1001 458
rect 1105 424 1139 458
rect 1351 424 1385 458
rect 1468 424 1502 458
rect 1708 424 1742 458
rect 1954 424 1988 458
rect 2071 424 2105 458
rect 2209 424 2243 458
rect 2455 424 2489 458
rect 2572 403 2606 437
rect 2572 335 2606 369
rect 2676 451 2710 485
rect 2768 410 2802 444
rect 2768 342 2802 376
<< poly >>
rect 84 497 114 523
rect 303 497 333 523
rect 399 497 429 523
rect 537 497 567 523
rect 1038 497 1068 523
rect 1641 497 1671 523
rect 2142 497 2172 523
rect 2724 497 2754 523
rect 84 265 114 369
rect 675 470 705 496
rect 804 470 834 496
rect 900 470 930 496
rect 537 376 567 413
rect 49 249 114 265
rect 49 215 59 249
rect 93 215 114 249
rect 303 219 333 297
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
rect 1779 470 1809 496
rect 1908 470 1938 496
rect 2004 470 2034 496
rect 1641 376 1671 413
rect 1623 366 1689 376
rect 1623 332 1639 366
rect 1673 332 1689 366
rect 1779 349 1809 386
rect 1623 322 1689 332
rect 1761 339 1827 349
rect 1761 305 1777 339
rect 1811 305 1827 339
rect 1305 264 1335 302
rect 1401 264 1431 302
rect 1761 295 1827 305
rect 2280 470 2310 496
rect 2409 470 2439 496
rect 2505 470 2535 496
rect 2142 376 2172 413
rect 2124 366 2190 376
rect 2124 332 2140 366
rect 2174 332 2190 366
rect 2280 349 2310 386
rect 2124 322 2190 332
rect 2262 339 2328 349
rect 2262 305 2278 339
rect 2312 305 2328 339
rect 1908 264 1938 302
rect 2004 264 2034 302
rect 2262 295 2328 305
rect 2409 264 2439 302
rect 2505 264 2535 302
rect 2724 265 2754 297
rect 792 248 846 264
rect 49 199 114 215
rect 84 177 114 199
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
rect 1896 248 1950 264
rect 1896 214 1906 248
rect 1940 214 1950 248
rect 1623 203 1689 213
rect 1305 175 1335 198
rect 1401 175 1431 198
rect 1158 159 1224 169
rect 1038 131 1068 159
rect 1176 131 1206 159
rect 1623 169 1639 203
rect 1673 169 1689 203
rect 1623 159 1689 169
rect 1761 203 1827 213
rect 1761 169 1777 203
rect 1811 169 1827 203
rect 1896 198 1950 214
rect 1992 248 2046 264
rect 1992 214 2002 248
rect 2036 214 2046 248
rect 1992 198 2046 214
rect 2397 248 2451 264
rect 2397 214 2407 248
rect 2441 214 2451 248
rect 2124 203 2190 213
rect 1908 175 1938 198
rect 2004 175 2034 198
rect 1761 159 1827 169
rect 1641 131 1671 159
rect 1779 131 1809 159
rect 2124 169 2140 203
rect 2174 169 2190 203
rect 2124 159 2190 169
rect 2262 203 2328 213
rect 2262 169 2278 203
rect 2312 169 2328 203
rect 2397 198 2451 214
rect 2493 248 2547 264
rect 2493 214 2503 248
rect 2537 214 2547 248
rect 2493 198 2547 214
rect 2689 249 2754 265
rect 2689 215 2699 249
rect 2733 215 2754 249
rect 2689 199 2754 215
rect 2409 175 2439 198
rect 2505 175 2535 198
rect 2724 177 2754 199
rect 2262 159 2328 169
rect 2142 131 2172 159
rect 2280 131 2310 159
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
rect 1641 21 1671 47
rect 1779 21 1809 47
rect 1908 21 1938 47
rect 2004 21 2034 47
rect 2142 21 2172 47
rect 2280 21 2310 47
rect 2409 21 2439 47
rect 2505 21 2535 47
rect 2724 21 2754 47
<< polycont >>
rect 59 215 93 249
rect 535 332 569 366
rect 673 305 707 339
rect 1036 332 1070 366
rect 1174 305 1208 339
rect 1639 332 1673 366
rect 1777 305 1811 339
rect 2140 332 2174 366
rect 2278 305 2312 339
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
rect 1906 214 1940 248
rect 1639 169 1673 203
rect 1777 169 1811 203
rect 2002 214 2036 248
rect 2407 214 2441 248
rect 2140 169 2174 203
rect 2278 169 2312 203
rect 2503 214 2537 248
rect 2699 215 2733 249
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
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2852 561
rect 20 485 86 527
rect 20 451 36 485
rect 70 451 86 485
rect 333 485 399 527
rect 128 446 162 462
rect 128 362 162 412
rect 29 265 63 330
rect 29 249 93 265
rect 29 215 59 249
rect 29 199 93 215
rect 29 153 63 199
rect 128 133 162 328
rect 20 59 36 93
rect 70 59 86 93
rect 128 83 162 99
rect 232 459 266 460
rect 333 451 349 485
rect 383 451 399 485
rect 466 468 500 484
rect 232 376 266 410
rect 232 119 266 342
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
rect 1468 458 1502 474
rect 1468 362 1502 424
rect 1174 289 1208 305
rect 1303 248 1337 328
rect 1174 203 1208 219
rect 1303 198 1337 214
rect 1399 248 1433 264
rect 1399 203 1433 214
rect 1174 153 1208 169
rect 1105 110 1238 119
rect 967 60 1001 76
rect 1139 85 1238 110
rect 1468 110 1502 328
rect 1105 60 1139 76
rect 834 17 900 59
rect 1335 59 1351 93
rect 1385 59 1401 93
rect 1536 119 1570 425
rect 1639 366 1673 425
rect 1639 316 1673 332
rect 1708 458 1742 474
rect 1938 458 2004 527
rect 1938 424 1954 458
rect 1988 424 2004 458
rect 2071 458 2105 474
rect 1639 203 1673 248
rect 1639 153 1673 169
rect 1708 203 1742 424
rect 2071 362 2105 424
rect 2209 458 2243 474
rect 1777 339 1811 355
rect 1777 288 1811 305
rect 1906 248 1940 328
rect 1708 110 1742 169
rect 1468 60 1502 76
rect 1777 203 1811 219
rect 1906 198 1940 214
rect 2002 248 2036 264
rect 2002 203 2036 214
rect 1777 119 1811 169
rect 2071 110 2105 328
rect 2140 366 2174 382
rect 2140 288 2174 332
rect 1708 60 1742 76
rect 1335 17 1401 59
rect 1938 59 1954 93
rect 1988 59 2004 93
rect 2140 203 2174 219
rect 2140 119 2174 169
rect 2209 119 2243 424
rect 2278 339 2312 425
rect 2439 458 2505 527
rect 2439 424 2455 458
rect 2489 424 2505 458
rect 2660 485 2726 527
rect 2572 437 2606 453
rect 2660 451 2676 485
rect 2710 451 2726 485
rect 2572 369 2606 403
rect 2278 289 2312 305
rect 2407 248 2441 328
rect 2278 203 2312 219
rect 2407 198 2441 214
rect 2503 248 2537 264
rect 2503 203 2537 214
rect 2572 249 2606 328
rect 2768 444 2823 460
rect 2802 410 2823 444
rect 2768 376 2823 410
rect 2802 342 2823 376
rect 2699 249 2733 265
rect 2572 215 2699 249
rect 2278 153 2312 169
rect 2572 132 2606 215
rect 2699 199 2733 215
rect 2209 110 2342 119
rect 2071 60 2105 76
rect 2243 85 2342 110
rect 2209 60 2243 76
rect 1938 17 2004 59
rect 2439 59 2455 93
rect 2489 59 2505 93
rect 2572 82 2606 98
rect 2768 133 2823 342
rect 2802 99 2823 133
rect 2439 17 2505 59
rect 2660 59 2676 93
rect 2710 59 2726 93
rect 2768 83 2823 99
rect 2660 17 2726 59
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
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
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
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 128 328 162 362
rect 232 444 266 459
rect 232 425 266 444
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
rect 1468 328 1502 362
rect 1174 169 1208 203
rect 1399 169 1433 203
rect 1238 85 1272 119
rect 1536 425 1570 459
rect 1639 425 1673 459
rect 1639 248 1673 282
rect 1777 254 1811 288
rect 1906 328 1940 362
rect 2071 328 2105 362
rect 1708 169 1742 203
rect 1536 85 1570 119
rect 2002 169 2036 203
rect 1777 85 1811 119
rect 2140 254 2174 288
rect 2140 85 2174 119
rect 2278 425 2312 459
rect 2407 328 2441 362
rect 2572 335 2606 362
rect 2572 328 2606 335
rect 2278 169 2312 203
rect 2503 169 2537 203
rect 2342 85 2376 119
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
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
<< metal1 >>
rect 0 561 2852 592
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
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2852 561
rect 0 496 2852 527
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
rect 1208 456 1220 459
rect 1524 459 1582 465
rect 1524 456 1536 459
rect 1208 428 1536 456
rect 1208 425 1220 428
rect 1162 419 1220 425
rect 1524 425 1536 428
rect 1570 456 1582 459
rect 1627 459 1685 465
rect 1627 456 1639 459
rect 1570 428 1639 456
rect 1570 425 1582 428
rect 1524 419 1582 425
rect 1627 425 1639 428
rect 1673 456 1685 459
rect 2266 459 2324 465
rect 2266 456 2278 459
rect 1673 428 2278 456
rect 1673 425 1685 428
rect 1627 419 1685 425
rect 2266 425 2278 428
rect 2312 425 2324 459
rect 2266 419 2324 425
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
rect 1894 362 2117 368
rect 1894 328 1906 362
rect 1940 328 2071 362
rect 2105 328 2117 362
rect 1894 322 2117 328
rect 2395 362 2618 368
rect 2395 328 2407 362
rect 2441 328 2572 362
rect 2606 328 2618 362
rect 2395 322 2618 328
rect 468 294 496 322
rect 468 288 2324 294
rect 468 282 673 288
rect 468 248 535 282
rect 569 254 673 282
rect 707 254 1036 288
rect 1070 282 1777 288
rect 1070 254 1639 282
rect 569 248 1639 254
rect 1673 254 1777 282
rect 1811 254 2140 288
rect 2174 254 2324 288
rect 1673 248 2324 254
rect 468 242 2324 248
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
rect 1696 203 2048 209
rect 1696 169 1708 203
rect 1742 169 2002 203
rect 2036 169 2048 203
rect 1696 163 2048 169
rect 2266 203 2324 242
rect 2266 169 2278 203
rect 2312 169 2324 203
rect 2266 163 2324 169
rect 2352 203 2549 209
rect 2352 169 2503 203
rect 2537 169 2549 203
rect 2352 163 2549 169
rect 1248 125 1284 163
rect 2352 125 2388 163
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
rect 1524 119 1582 125
rect 1524 85 1536 119
rect 1570 116 1582 119
rect 1765 119 1823 125
rect 1765 116 1777 119
rect 1570 88 1777 116
rect 1570 85 1582 88
rect 1524 79 1582 85
rect 1765 85 1777 88
rect 1811 116 1823 119
rect 2128 119 2186 125
rect 2128 116 2140 119
rect 1811 88 2140 116
rect 1811 85 1823 88
rect 1765 79 1823 85
rect 2128 85 2140 88
rect 2174 85 2186 119
rect 2128 79 2186 85
rect 2330 119 2388 125
rect 2330 85 2342 119
rect 2376 85 2388 119
rect 2330 79 2388 85
rect 0 17 2852 48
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
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
rect 0 -48 2852 -17
<< labels >>
rlabel locali 29 220 63 254 0 CLK
port 1 nsew signal input
rlabel locali 397 220 431 254 0 D
port 2 nsew signal input
rlabel locali 2789 220 2823 254 0 Q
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
rlabel locali 604 300 638 316 0 ma1
rlabel locali 967 300 1001 316 0 mb1
rlabel locali 1105 300 1139 316 0 sa1
rlabel locali 1468 300 1502 316 0 sb1
rlabel locali 1708 300 1742 316 0 ma2
rlabel locali 2071 300 2105 316 0 mb2
rlabel locali 2209 300 2243 316 0 sa2
rlabel locali 2572 300 2606 316 0 sb2
<< properties >>
string FIXED_BBOX 0 0 2852 544
string generator cells/sosy_sync2_1/layout.py
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 506 2852 582 0 250 603 506 1002 250 1104 506 1605 250 1707 506 2106 250 2208 506 2688 250 2852 506
string MASKHINTS_NPC 515 269 589 386 653 269 727 359 1016 269 1090 386 1154 269 1228 359 1619 269 1693 386 1757 269 1831 359 2120 269 2194 386 2258 269 2332 359 0 195 2852 269
string MASKHINTS_NSDM 0 -38 2852 203
string MASKHINTS_PSDM 0 271 2852 582
string MASKHINTS_STDCELL 0 0 2852 544
<< end >>
