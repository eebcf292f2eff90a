# Reader case with every form the datasheets use

name: reader   # trailing comment
quoted: 'a # b, c'
double: "x: y"
empty:
numbers: [1, -2.5, 3e-6]
words: [tt, 'ss cold', "ff"]
none: []
nested:
  inner:
    deep: value
  list:
    - one
    - 'two'
  flat:
  - three
unit: '%'
