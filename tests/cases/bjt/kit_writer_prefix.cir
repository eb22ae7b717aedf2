* Extracted by the kit's LVS: its writer gives npn13G2l the device id as element letter.
.SUBCKT kit_writer_prefix
2$2 \$22 \$23 \$30 \$1 npn13G2l we=70n le=2500n Nx=1 m=1
.ENDS kit_writer_prefix
