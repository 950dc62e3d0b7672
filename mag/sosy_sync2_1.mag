magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 2982 582
<< pwell >>
rect 121 -17 155 17
<< nmos >>
rect 82 47 116 132
rect 174 47 208 132
rect 302 47 334 131
rect 394 47 426 131
rect 491 47 521 131
rect 629 47 659 131
rect 767 47 797 131
rect 896 47 926 175
rect 992 47 1022 175
rect 1130 47 1160 131
rect 1268 47 1298 131
rect 1397 47 1427 175
rect 1493 47 1523 175
rect 1733 47 1763 131
rect 1871 47 1901 131
rect 2000 47 2030 175
rect 2096 47 2126 175
rect 2234 47 2264 131
rect 2372 47 2402 131
rect 2501 47 2531 175
rect 2597 47 2627 175
rect 2816 47 2846 177
<< pmos >>
rect 767 386 797 470
rect 896 302 926 470
rect 992 302 1022 470
rect 1268 386 1298 470
rect 1397 302 1427 470
rect 1493 302 1523 470
rect 1871 386 1901 470
rect 2000 302 2030 470
rect 2096 302 2126 470
rect 2372 386 2402 470
rect 2501 302 2531 470
rect 2597 302 2627 470
<< pmoshvt >>
rect 82 365 116 497
rect 174 365 208 497
rect 302 369 334 497
rect 394 369 426 497
rect 491 369 521 497
rect 629 413 659 497
rect 1130 413 1160 497
rect 1733 413 1763 497
rect 2234 413 2264 497
rect 2816 297 2846 497
<< ndiff >>
rect 28 93 82 132
rect 28 59 36 93
rect 70 59 82 93
rect 28 47 82 59
rect 116 110 174 132
rect 116 76 128 110
rect 162 76 174 110
rect 116 47 174 76
rect 208 131 258 132
rect 846 131 896 175
rect 208 93 302 131
rect 208 59 237 93
rect 271 59 302 93
rect 208 47 302 59
rect 334 110 394 131
rect 334 76 347 110
rect 381 76 394 110
rect 334 47 394 76
rect 426 93 491 131
rect 426 59 441 93
rect 475 59 491 93
rect 426 47 491 59
rect 521 110 629 131
rect 521 76 558 110
rect 592 76 629 110
rect 521 47 629 76
rect 659 110 767 131
rect 659 76 696 110
rect 730 76 767 110
rect 659 47 767 76
rect 797 47 896 131
rect 926 93 992 175
rect 926 59 942 93
rect 976 59 992 93
rect 926 47 992 59
rect 1022 131 1076 175
rect 1347 131 1397 175
rect 1022 110 1130 131
rect 1022 76 1059 110
rect 1093 76 1130 110
rect 1022 47 1130 76
rect 1160 110 1268 131
rect 1160 76 1197 110
rect 1231 76 1268 110
rect 1160 47 1268 76
rect 1298 47 1397 131
rect 1427 93 1493 175
rect 1427 59 1443 93
rect 1477 59 1493 93
rect 1427 47 1493 59
rect 1523 131 1577 175
rect 1950 131 2000 175
rect 1523 110 1733 131
rect 1523 76 1560 110
rect 1594 76 1733 110
rect 1523 47 1733 76
rect 1763 110 1871 131
rect 1763 76 1800 110
rect 1834 76 1871 110
rect 1763 47 1871 76
rect 1901 47 2000 131
rect 2030 93 2096 175
rect 2030 59 2046 93
rect 2080 59 2096 93
rect 2030 47 2096 59
rect 2126 131 2180 175
rect 2451 131 2501 175
rect 2126 110 2234 131
rect 2126 76 2163 110
rect 2197 76 2234 110
rect 2126 47 2234 76
rect 2264 110 2372 131
rect 2264 76 2301 110
rect 2335 76 2372 110
rect 2264 47 2372 76
rect 2402 47 2501 131
rect 2531 93 2597 175
rect 2531 59 2547 93
rect 2581 59 2597 93
rect 2531 47 2597 59
rect 2627 132 2706 175
rect 2627 98 2664 132
rect 2698 98 2706 132
rect 2627 47 2706 98
rect 2760 93 2816 177
rect 2760 59 2768 93
rect 2802 59 2816 93
rect 2760 47 2816 59
rect 2846 133 2902 177
rect 2846 99 2860 133
rect 2894 99 2902 133
rect 2846 47 2902 99
<< pdiff >>
rect 28 485 82 497
rect 28 451 36 485
rect 70 451 82 485
rect 28 365 82 451
rect 116 444 174 497
rect 116 410 128 444
rect 162 410 174 444
rect 116 365 174 410
rect 208 485 302 497
rect 208 451 237 485
rect 271 451 302 485
rect 208 369 302 451
rect 334 446 394 497
rect 334 412 347 446
rect 381 412 394 446
rect 334 369 394 412
rect 426 485 491 497
rect 426 451 441 485
rect 475 451 491 485
rect 426 369 491 451
rect 521 468 629 497
rect 521 434 558 468
rect 592 434 629 468
rect 521 413 629 434
rect 659 470 713 497
rect 1076 470 1130 497
rect 659 458 767 470
rect 659 424 696 458
rect 730 424 767 458
rect 659 413 767 424
rect 521 369 575 413
rect 713 386 767 413
rect 797 386 896 470
rect 208 365 258 369
rect 846 302 896 386
rect 926 458 992 470
rect 926 424 942 458
rect 976 424 992 458
rect 926 302 992 424
rect 1022 458 1130 470
rect 1022 424 1059 458
rect 1093 424 1130 458
rect 1022 413 1130 424
rect 1160 470 1214 497
rect 1577 470 1733 497
rect 1160 458 1268 470
rect 1160 424 1197 458
rect 1231 424 1268 458
rect 1160 413 1268 424
rect 1022 302 1076 413
rect 1214 386 1268 413
rect 1298 386 1397 470
rect 1347 302 1397 386
rect 1427 458 1493 470
rect 1427 424 1443 458
rect 1477 424 1493 458
rect 1427 302 1493 424
rect 1523 458 1733 470
rect 1523 424 1560 458
rect 1594 424 1733 458
rect 1523 413 1733 424
rect 1763 470 1817 497
rect 2180 470 2234 497
rect 1763 458 1871 470
rect 1763 424 1800 458
rect 1834 424 1871 458
rect 1763 413 1871 424
rect 1523 302 1577 413
rect 1817 386 1871 413
rect 1901 386 2000 470
rect 1950 302 2000 386
rect 2030 458 2096 470
rect 2030 424 2046 458
rect 2080 424 2096 458
rect 2030 302 2096 424
rect 2126 458 2234 470
rect 2126 424 2163 458
rect 2197 424 2234 458
rect 2126 413 2234 424
rect 2264 470 2318 497
rect 2760 485 2816 497
rect 2264 458 2372 470
rect 2264 424 2301 458
rect 2335 424 2372 458
rect 2264 413 2372 424
rect 2126 302 2180 413
rect 2318 386 2372 413
rect 2402 386 2501 470
rect 2451 302 2501 386
rect 2531 458 2597 470
rect 2531 424 2547 458
rect 2581 424 2597 458
rect 2531 302 2597 424
rect 2627 437 2706 470
rect 2627 403 2664 437
rect 2698 403 2706 437
rect 2627 369 2706 403
rect 2627 335 2664 369
rect 2698 335 2706 369
rect 2627 302 2706 335
rect 2760 451 2768 485
rect 2802 451 2816 485
rect 2760 297 2816 451
rect 2846 444 2902 497
rect 2846 410 2860 444
rect 2894 410 2902 444
rect 2846 376 2902 410
rect 2846 342 2860 376
rect 2894 342 2902 376
rect 2846 297 2902 342
<< ndiffc >>
rect 36 59 70 93
rect 128 76 162 110
rect 237 59 271 93
rect 347 76 381 110
rect 441 59 475 93
rect 558 76 592 110
rect 696 76 730 110
rect 942 59 976 93
rect 1059 76 1093 110
rect 1197 76 1231 110
rect 1443 59 1477 93
rect 1560 76 1594 110
rect 1800 76 1834 110
rect 2046 59 2080 93
rect 2163 76 2197 110
rect 2301 76 2335 110
rect 2547 59 2581 93
rect 2664 98 2698 132
rect 2768 59 2802 93
rect 2860 99 2894 133
<< pdiffc >>
rect 36 451 70 485
rect 128 410 162 444
rect 237 451 271 485
rect 347 412 381 446
rect 441 451 475 485
rect 558 434 592 468
rect 696 424 730 458
rect 942 424 976 458
rect 1059 424 1093 458
rect 1197 424 1231 458
rect 1443 424 1477 458
rect 1560 424 1594 458
rect 1800 424 1834 458
rect 2046 424 2080 458
rect 2163 424 2197 458
rect 2301 424 2335 458
rect 2547 424 2581 458
rect 2664 403 2698 437
rect 2664 335 2698 369
rect 2768 451 2802 485
rect 2860 410 2894 444
rect 2860 342 2894 376
<< poly >>
rect 82 497 116 523
rect 174 497 208 523
rect 302 497 334 523
rect 394 497 426 523
rect 491 497 521 523
rect 629 497 659 523
rect 1130 497 1160 523
rect 1733 497 1763 523
rect 2234 497 2264 523
rect 2816 497 2846 523
rect 767 470 797 496
rect 896 470 926 496
rect 992 470 1022 496
rect 629 376 659 413
rect 82 265 116 365
rect 49 249 116 265
rect 49 215 59 249
rect 93 215 116 249
rect 49 203 116 215
rect 174 203 208 365
rect 302 219 334 369
rect 49 199 208 203
rect 82 169 208 199
rect 82 132 116 169
rect 174 132 208 169
rect 268 203 334 219
rect 394 203 426 369
rect 491 219 521 369
rect 611 366 677 376
rect 611 332 627 366
rect 661 332 677 366
rect 767 349 797 386
rect 611 322 677 332
rect 749 339 815 349
rect 749 305 765 339
rect 799 305 815 339
rect 749 295 815 305
rect 1268 470 1298 496
rect 1397 470 1427 496
rect 1493 470 1523 496
rect 1130 376 1160 413
rect 1112 366 1178 376
rect 1112 332 1128 366
rect 1162 332 1178 366
rect 1268 349 1298 386
rect 1112 322 1178 332
rect 1250 339 1316 349
rect 1250 305 1266 339
rect 1300 305 1316 339
rect 896 264 926 302
rect 992 264 1022 302
rect 1250 295 1316 305
rect 1871 470 1901 496
rect 2000 470 2030 496
rect 2096 470 2126 496
rect 1733 376 1763 413
rect 1715 366 1781 376
rect 1715 332 1731 366
rect 1765 332 1781 366
rect 1871 349 1901 386
rect 1715 322 1781 332
rect 1853 339 1919 349
rect 1853 305 1869 339
rect 1903 305 1919 339
rect 1397 264 1427 302
rect 1493 264 1523 302
rect 1853 295 1919 305
rect 2372 470 2402 496
rect 2501 470 2531 496
rect 2597 470 2627 496
rect 2234 376 2264 413
rect 2216 366 2282 376
rect 2216 332 2232 366
rect 2266 332 2282 366
rect 2372 349 2402 386
rect 2216 322 2282 332
rect 2354 339 2420 349
rect 2354 305 2370 339
rect 2404 305 2420 339
rect 2000 264 2030 302
rect 2096 264 2126 302
rect 2354 295 2420 305
rect 2501 264 2531 302
rect 2597 264 2627 302
rect 2816 265 2846 297
rect 884 248 938 264
rect 268 169 278 203
rect 312 169 426 203
rect 268 153 334 169
rect 302 131 334 153
rect 394 131 426 169
rect 479 203 533 219
rect 884 214 894 248
rect 928 214 938 248
rect 479 169 489 203
rect 523 169 533 203
rect 479 153 533 169
rect 611 203 677 213
rect 611 169 627 203
rect 661 169 677 203
rect 611 159 677 169
rect 749 203 815 213
rect 749 169 765 203
rect 799 169 815 203
rect 884 198 938 214
rect 980 248 1034 264
rect 980 214 990 248
rect 1024 214 1034 248
rect 980 198 1034 214
rect 1385 248 1439 264
rect 1385 214 1395 248
rect 1429 214 1439 248
rect 1112 203 1178 213
rect 896 175 926 198
rect 992 175 1022 198
rect 749 159 815 169
rect 491 131 521 153
rect 629 131 659 159
rect 767 131 797 159
rect 1112 169 1128 203
rect 1162 169 1178 203
rect 1112 159 1178 169
rect 1250 203 1316 213
rect 1250 169 1266 203
rect 1300 169 1316 203
rect 1385 198 1439 214
rect 1481 248 1535 264
rect 1481 214 1491 248
rect 1525 214 1535 248
rect 1481 198 1535 214
rect 1988 248 2042 264
rect 1988 214 1998 248
rect 2032 214 2042 248
rect 1715 203 1781 213
rect 1397 175 1427 198
rect 1493 175 1523 198
rect 1250 159 1316 169
rect 1130 131 1160 159
rect 1268 131 1298 159
rect 1715 169 1731 203
rect 1765 169 1781 203
rect 1715 159 1781 169
rect 1853 203 1919 213
rect 1853 169 1869 203
rect 1903 169 1919 203
rect 1988 198 2042 214
rect 2084 248 2138 264
rect 2084 214 2094 248
rect 2128 214 2138 248
rect 2084 198 2138 214
rect 2489 248 2543 264
rect 2489 214 2499 248
rect 2533 214 2543 248
rect 2216 203 2282 213
rect 2000 175 2030 198
rect 2096 175 2126 198
rect 1853 159 1919 169
rect 1733 131 1763 159
rect 1871 131 1901 159
rect 2216 169 2232 203
rect 2266 169 2282 203
rect 2216 159 2282 169
rect 2354 203 2420 213
rect 2354 169 2370 203
rect 2404 169 2420 203
rect 2489 198 2543 214
rect 2585 248 2639 264
rect 2585 214 2595 248
rect 2629 214 2639 248
rect 2585 198 2639 214
rect 2781 249 2846 265
rect 2781 215 2791 249
rect 2825 215 2846 249
rect 2781 199 2846 215
rect 2501 175 2531 198
rect 2597 175 2627 198
rect 2816 177 2846 199
rect 2354 159 2420 169
rect 2234 131 2264 159
rect 2372 131 2402 159
rect 82 21 116 47
rect 174 21 208 47
rect 302 21 334 47
rect 394 21 426 47
rect 491 21 521 47
rect 629 21 659 47
rect 767 21 797 47
rect 896 21 926 47
rect 992 21 1022 47
rect 1130 21 1160 47
rect 1268 21 1298 47
rect 1397 21 1427 47
rect 1493 21 1523 47
rect 1733 21 1763 47
rect 1871 21 1901 47
rect 2000 21 2030 47
rect 2096 21 2126 47
rect 2234 21 2264 47
rect 2372 21 2402 47
rect 2501 21 2531 47
rect 2597 21 2627 47
rect 2816 21 2846 47
<< polycont >>
rect 59 215 93 249
rect 627 332 661 366
rect 765 305 799 339
rect 1128 332 1162 366
rect 1266 305 1300 339
rect 1731 332 1765 366
rect 1869 305 1903 339
rect 2232 332 2266 366
rect 2370 305 2404 339
rect 278 169 312 203
rect 894 214 928 248
rect 489 169 523 203
rect 627 169 661 203
rect 765 169 799 203
rect 990 214 1024 248
rect 1395 214 1429 248
rect 1128 169 1162 203
rect 1266 169 1300 203
rect 1491 214 1525 248
rect 1998 214 2032 248
rect 1731 169 1765 203
rect 1869 169 1903 203
rect 2094 214 2128 248
rect 2499 214 2533 248
rect 2232 169 2266 203
rect 2370 169 2404 203
rect 2595 214 2629 248
rect 2791 215 2825 249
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
rect 2823 527 2881 561
rect 2915 527 2944 561
rect 20 485 86 527
rect 20 451 36 485
rect 70 451 86 485
rect 221 485 287 527
rect 128 444 162 460
rect 221 451 237 485
rect 271 451 287 485
rect 425 485 491 527
rect 347 459 381 462
rect 29 265 63 391
rect 128 362 162 410
rect 425 451 441 485
rect 475 451 491 485
rect 558 468 592 484
rect 29 249 93 265
rect 29 215 59 249
rect 29 199 93 215
rect 29 153 63 199
rect 128 110 162 328
rect 278 203 312 328
rect 278 153 312 169
rect 20 59 36 93
rect 70 59 86 93
rect 347 119 381 412
rect 489 203 523 347
rect 489 153 523 169
rect 128 60 162 76
rect 20 17 86 59
rect 221 59 237 93
rect 271 59 287 93
rect 558 110 592 434
rect 627 366 661 425
rect 627 316 661 332
rect 696 458 730 474
rect 926 458 992 527
rect 926 424 942 458
rect 976 424 992 458
rect 1059 458 1093 474
rect 627 203 661 248
rect 627 153 661 169
rect 696 203 730 424
rect 1059 362 1093 424
rect 1197 458 1231 474
rect 765 339 799 355
rect 765 288 799 305
rect 894 248 928 328
rect 347 60 381 76
rect 221 17 287 59
rect 425 59 441 93
rect 475 59 491 93
rect 558 60 592 76
rect 696 110 730 169
rect 765 203 799 219
rect 894 198 928 214
rect 990 248 1024 264
rect 990 203 1024 214
rect 765 119 799 169
rect 1059 110 1093 328
rect 1128 366 1162 382
rect 1128 288 1162 332
rect 696 60 730 76
rect 425 17 491 59
rect 926 59 942 93
rect 976 59 992 93
rect 1128 203 1162 219
rect 1128 119 1162 169
rect 1197 119 1231 424
rect 1266 339 1300 425
rect 1427 458 1493 527
rect 1427 424 1443 458
rect 1477 424 1493 458
rect 1560 458 1594 474
rect 1560 362 1594 424
rect 1266 289 1300 305
rect 1395 248 1429 328
rect 1266 203 1300 219
rect 1395 198 1429 214
rect 1491 248 1525 264
rect 1491 203 1525 214
rect 1266 153 1300 169
rect 1197 110 1330 119
rect 1059 60 1093 76
rect 1231 85 1330 110
rect 1560 110 1594 328
rect 1197 60 1231 76
rect 926 17 992 59
rect 1427 59 1443 93
rect 1477 59 1493 93
rect 1628 119 1662 425
rect 1731 366 1765 425
rect 1731 316 1765 332
rect 1800 458 1834 474
rect 2030 458 2096 527
rect 2030 424 2046 458
rect 2080 424 2096 458
rect 2163 458 2197 474
rect 1731 203 1765 248
rect 1731 153 1765 169
rect 1800 203 1834 424
rect 2163 362 2197 424
rect 2301 458 2335 474
rect 1869 339 1903 355
rect 1869 288 1903 305
rect 1998 248 2032 328
rect 1800 110 1834 169
rect 1560 60 1594 76
rect 1869 203 1903 219
rect 1998 198 2032 214
rect 2094 248 2128 264
rect 2094 203 2128 214
rect 1869 119 1903 169
rect 2163 110 2197 328
rect 2232 366 2266 382
rect 2232 288 2266 332
rect 1800 60 1834 76
rect 1427 17 1493 59
rect 2030 59 2046 93
rect 2080 59 2096 93
rect 2232 203 2266 219
rect 2232 119 2266 169
rect 2301 119 2335 424
rect 2370 339 2404 425
rect 2531 458 2597 527
rect 2531 424 2547 458
rect 2581 424 2597 458
rect 2752 485 2818 527
rect 2664 437 2698 453
rect 2752 451 2768 485
rect 2802 451 2818 485
rect 2664 369 2698 403
rect 2370 289 2404 305
rect 2499 248 2533 328
rect 2370 203 2404 219
rect 2499 198 2533 214
rect 2595 248 2629 264
rect 2595 203 2629 214
rect 2664 249 2698 328
rect 2860 444 2915 460
rect 2894 410 2915 444
rect 2860 376 2915 410
rect 2894 342 2915 376
rect 2791 249 2825 265
rect 2664 215 2791 249
rect 2370 153 2404 169
rect 2664 132 2698 215
rect 2791 199 2825 215
rect 2301 110 2434 119
rect 2163 60 2197 76
rect 2335 85 2434 110
rect 2301 60 2335 76
rect 2030 17 2096 59
rect 2531 59 2547 93
rect 2581 59 2597 93
rect 2664 82 2698 98
rect 2860 133 2915 342
rect 2894 99 2915 133
rect 2531 17 2597 59
rect 2752 59 2768 93
rect 2802 59 2818 93
rect 2860 83 2915 99
rect 2752 17 2818 59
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
rect 2823 -17 2881 17
rect 2915 -17 2944 17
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
rect 2881 527 2915 561
rect 347 446 381 459
rect 347 425 381 446
rect 128 328 162 362
rect 278 328 312 362
rect 347 110 381 119
rect 347 85 381 110
rect 627 425 661 459
rect 627 248 661 282
rect 765 254 799 288
rect 894 328 928 362
rect 1059 328 1093 362
rect 696 169 730 203
rect 990 169 1024 203
rect 765 85 799 119
rect 1128 254 1162 288
rect 1128 85 1162 119
rect 1266 425 1300 459
rect 1395 328 1429 362
rect 1560 328 1594 362
rect 1266 169 1300 203
rect 1491 169 1525 203
rect 1330 85 1364 119
rect 1628 425 1662 459
rect 1731 425 1765 459
rect 1731 248 1765 282
rect 1869 254 1903 288
rect 1998 328 2032 362
rect 2163 328 2197 362
rect 1800 169 1834 203
rect 1628 85 1662 119
rect 2094 169 2128 203
rect 1869 85 1903 119
rect 2232 254 2266 288
rect 2232 85 2266 119
rect 2370 425 2404 459
rect 2499 328 2533 362
rect 2664 335 2698 362
rect 2664 328 2698 335
rect 2370 169 2404 203
rect 2595 169 2629 203
rect 2434 85 2468 119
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
rect 2881 -17 2915 17
<< metal1 >>
rect 0 561 2944 592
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
rect 2823 527 2881 561
rect 2915 527 2944 561
rect 0 496 2944 527
rect 335 459 393 465
rect 335 425 347 459
rect 381 456 393 459
rect 615 459 673 465
rect 615 456 627 459
rect 381 428 627 456
rect 381 425 393 428
rect 335 419 393 425
rect 615 425 627 428
rect 661 456 673 459
rect 1254 459 1312 465
rect 1254 456 1266 459
rect 661 428 1266 456
rect 661 425 673 428
rect 615 419 673 425
rect 1254 425 1266 428
rect 1300 456 1312 459
rect 1616 459 1674 465
rect 1616 456 1628 459
rect 1300 428 1628 456
rect 1300 425 1312 428
rect 1254 419 1312 425
rect 1616 425 1628 428
rect 1662 456 1674 459
rect 1719 459 1777 465
rect 1719 456 1731 459
rect 1662 428 1731 456
rect 1662 425 1674 428
rect 1616 419 1674 425
rect 1719 425 1731 428
rect 1765 456 1777 459
rect 2358 459 2416 465
rect 2358 456 2370 459
rect 1765 428 2370 456
rect 1765 425 1777 428
rect 1719 419 1777 425
rect 2358 425 2370 428
rect 2404 425 2416 459
rect 2358 419 2416 425
rect 116 362 588 368
rect 116 328 128 362
rect 162 328 278 362
rect 312 328 588 362
rect 116 322 588 328
rect 882 362 1105 368
rect 882 328 894 362
rect 928 328 1059 362
rect 1093 328 1105 362
rect 882 322 1105 328
rect 1383 362 1606 368
rect 1383 328 1395 362
rect 1429 328 1560 362
rect 1594 328 1606 362
rect 1383 322 1606 328
rect 1986 362 2209 368
rect 1986 328 1998 362
rect 2032 328 2163 362
rect 2197 328 2209 362
rect 1986 322 2209 328
rect 2487 362 2710 368
rect 2487 328 2499 362
rect 2533 328 2664 362
rect 2698 328 2710 362
rect 2487 322 2710 328
rect 560 294 588 322
rect 560 288 2416 294
rect 560 282 765 288
rect 560 248 627 282
rect 661 254 765 282
rect 799 254 1128 288
rect 1162 282 1869 288
rect 1162 254 1731 282
rect 661 248 1731 254
rect 1765 254 1869 282
rect 1903 254 2232 288
rect 2266 254 2416 288
rect 1765 248 2416 254
rect 560 242 2416 248
rect 684 203 1036 209
rect 684 169 696 203
rect 730 169 990 203
rect 1024 169 1036 203
rect 684 163 1036 169
rect 1254 203 1312 242
rect 1254 169 1266 203
rect 1300 169 1312 203
rect 1254 163 1312 169
rect 1340 203 1537 209
rect 1340 169 1491 203
rect 1525 169 1537 203
rect 1340 163 1537 169
rect 1788 203 2140 209
rect 1788 169 1800 203
rect 1834 169 2094 203
rect 2128 169 2140 203
rect 1788 163 2140 169
rect 2358 203 2416 242
rect 2358 169 2370 203
rect 2404 169 2416 203
rect 2358 163 2416 169
rect 2444 203 2641 209
rect 2444 169 2595 203
rect 2629 169 2641 203
rect 2444 163 2641 169
rect 1340 125 1376 163
rect 2444 125 2480 163
rect 335 119 393 125
rect 335 85 347 119
rect 381 116 393 119
rect 753 119 811 125
rect 753 116 765 119
rect 381 88 765 116
rect 381 85 393 88
rect 335 79 393 85
rect 753 85 765 88
rect 799 116 811 119
rect 1116 119 1174 125
rect 1116 116 1128 119
rect 799 88 1128 116
rect 799 85 811 88
rect 753 79 811 85
rect 1116 85 1128 88
rect 1162 85 1174 119
rect 1116 79 1174 85
rect 1318 119 1376 125
rect 1318 85 1330 119
rect 1364 85 1376 119
rect 1318 79 1376 85
rect 1616 119 1674 125
rect 1616 85 1628 119
rect 1662 116 1674 119
rect 1857 119 1915 125
rect 1857 116 1869 119
rect 1662 88 1869 116
rect 1662 85 1674 88
rect 1616 79 1674 85
rect 1857 85 1869 88
rect 1903 116 1915 119
rect 2220 119 2278 125
rect 2220 116 2232 119
rect 1903 88 2232 116
rect 1903 85 1915 88
rect 1857 79 1915 85
rect 2220 85 2232 88
rect 2266 85 2278 119
rect 2220 79 2278 85
rect 2422 119 2480 125
rect 2422 85 2434 119
rect 2468 85 2480 119
rect 2422 79 2480 85
rect 0 17 2944 48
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
rect 2823 -17 2881 17
rect 2915 -17 2944 17
rect 0 -48 2944 -17
<< labels >>
rlabel locali 29 220 63 254 0 CLK
port 1 nsew signal input
rlabel locali 489 220 523 254 0 D
port 2 nsew signal input
rlabel locali 2881 220 2915 254 0 Q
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
rlabel locali 347 300 381 316 0 clkp
rlabel locali 558 300 592 316 0 dn
rlabel locali 696 300 730 316 0 ma1
rlabel locali 1059 300 1093 316 0 mb1
rlabel locali 1197 300 1231 316 0 sa1
rlabel locali 1560 300 1594 316 0 sb1
rlabel locali 1800 300 1834 316 0 ma2
rlabel locali 2163 300 2197 316 0 mb2
rlabel locali 2301 300 2335 316 0 sa2
rlabel locali 2664 300 2698 316 0 sb2
<< properties >>
string FIXED_BBOX 0 0 2944 544
string generator cells/sosy_sync2_1/layout.py
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 506 2944 582 0 250 695 506 1094 250 1196 506 1697 250 1799 506 2198 250 2300 506 2780 250 2944 506
string MASKHINTS_NPC 607 269 681 386 745 269 819 359 1108 269 1182 386 1246 269 1320 359 1711 269 1785 386 1849 269 1923 359 2212 269 2286 386 2350 269 2424 359 0 195 2944 269
string MASKHINTS_NSDM 0 -38 2944 203
string MASKHINTS_PSDM 0 271 2944 582
string MASKHINTS_STDCELL 0 0 2944 544
<< end >>
