# datasheet test cell

[rut_nand2_test]
description = "two-input NAND gate"
drive = 1
function = { Y = "!(A&B)" }
