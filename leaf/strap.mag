magic
tech ihp-sg13g2
<< via1 >>
rect 10 10 30 30
<< metal1 >>
rect 0 0 40 10
rect 0 30 40 40
rect 0 10 10 30
rect 30 10 40 30
<< metal2 >>
rect 0 0 40 10
rect 0 30 40 40
rect 0 10 10 30
rect 30 10 40 30
<< end >>
