.include no_such_file.cir
