# A row that carries a measured value typed by hand: nicel.targets.load must reject it.
targets:
- id: swing_schematic_typ
  figure: output swing, schematic bench, typ
  target: within 0.270 0.330
  unit: V
  stated: docs/template.md
  source: reports/schematic.md
  extract: table_column
  args: {column: swing V, where: {corner: typ}}
  current: 0.293
