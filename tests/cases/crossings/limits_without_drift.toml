[[spec]]
name = "output_current"
figure = "op.iref_ua"
min = 7.5
max = 12.5
unit = "uA"
