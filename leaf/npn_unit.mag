magic
tech ihp-sg13g2
<< pbase >>
rect 213 66 416 244
rect 255 244 374 396
rect 280 396 349 411
<< ndiff >>
rect 222 411 407 418
rect 222 434 407 441
rect 222 418 232 434
rect 397 418 407 434
<< ndiffc >>
rect 232 418 397 434
<< nemitter >>
rect 222 251 407 268
rect 222 358 407 411
rect 222 268 311 358
rect 318 268 407 358
rect 291 230 338 251
<< gemitterc >>
rect 311 268 318 358
<< pbasec >>
rect 239 191 390 207
<< psubdiff >>
rect 0 0 630 15
rect 0 655 630 670
rect 0 15 15 655
rect 615 15 630 655
rect 35 35 595 50
rect 35 620 595 635
rect 35 50 50 620
rect 580 50 595 620
<< psubdiffcont >>
rect 15 15 615 35
rect 15 635 615 655
rect 15 35 35 635
rect 595 35 615 635
<< via1 >>
rect 156 189 176 209
rect 453 189 473 209
rect 284 242 345 386
rect 156 416 176 436
rect 453 416 473 436
<< metal1 >>
rect 0 0 630 15
rect 0 655 630 670
rect 0 15 15 655
rect 615 15 630 655
rect 35 35 595 50
rect 35 620 595 635
rect 35 50 50 620
rect 580 50 595 620
rect 150 186 479 189
rect 150 209 479 212
rect 150 189 156 209
rect 176 189 453 209
rect 473 189 479 209
rect 280 236 349 242
rect 280 386 349 390
rect 280 242 284 386
rect 345 242 349 386
rect 150 414 479 416
rect 150 436 479 438
rect 150 416 156 418
rect 176 416 453 418
rect 473 416 479 418
rect 150 434 156 436
rect 176 434 453 436
rect 473 434 479 436
rect 150 418 156 434
rect 176 418 232 434
rect 397 418 453 434
rect 473 418 479 434
<< metal2 >>
rect 150 187 479 189
rect 150 209 479 211
rect 150 189 156 209
rect 176 189 453 209
rect 473 189 479 209
rect 222 236 407 242
rect 222 386 407 390
rect 222 242 284 386
rect 345 242 407 386
rect 150 414 479 416
rect 150 436 479 438
rect 150 416 156 436
rect 176 416 453 436
rect 473 416 479 436
<< end >>
