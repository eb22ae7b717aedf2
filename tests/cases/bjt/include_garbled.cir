.include include_bad_line.cir
