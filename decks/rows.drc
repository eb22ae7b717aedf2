# Row rules that the kit's decks leave to the library designer.
#
#   klayout -b -r decks/rows.drc -rd input=ROW.gds -rd report=ROW.lyrdb \
#     -rd row_height=3.78 -rd tap_reach_nwell=20 -rd tap_reach_substrate=20 \
#     -rd tie_extension=6 -rd rail_width=0.44 -rd abut_gap=0 -rd abut_overlap=0 \
#     [-rd topcell=NAME] [-rd lef=A.lef,B.lef] [-rd spacers=CELL,CELL]
#
# Limits are in um and have no default here. In the GUI the deck judges the
# layout in the current view when input is not set, and shows its markers.

# LIMITS
LIMITS = %w(row_height tap_reach_nwell tap_reach_substrate tie_extension rail_width abut_gap abut_overlap)

def variable(name)
  value = eval("$#{name}")
  value.nil? || value.to_s.strip.empty? ? nil : value.to_s.strip
end

LIMIT = {}
LIMITS.each do |name|
  text = variable(name)
  raise "rows.drc: limit #{name} is not set (pass -rd #{name}=VALUE in um)" unless text
  value = Float(text) rescue raise("rows.drc: limit #{name} is not a number: #{text}")
  raise "rows.drc: limit #{name} is negative: #{text}" if value < 0
  LIMIT[name] = value
end

# KIT LAYERS
# Numbers from the kit's layer table. Pin and text purposes are datatypes 2 and 25.
ACTIV = [1, 0]
GATPOLY = [5, 0]
CONT = [6, 0]
PSD = [14, 0]
NWELL = [31, 0]
METAL1 = [8, 0]
BOUNDARY = [189, 4]
PIN_LAYERS = {
  1 => "Activ", 5 => "GatPoly", 8 => "Metal1", 10 => "Metal2", 30 => "Metal3",
  50 => "Metal4", 67 => "Metal5", 126 => "TopMetal1", 134 => "TopMetal2"
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
ROW_PIN_LAYER = 8

# MESSAGES
LAYOUT_RULES = "SG13G2 Layout Rules, section 7.2.2"
KIT_LEF = "sg13g2_stdcell library, LEF view"
ROW_DEFINITION = "sg13g2_stdcell library, LEF view, SITE CoreSite rows"
RULES = [
  ["ROW.TAP.a", "P+ Activ in NWell farther than #{LIMIT['tap_reach_nwell']} um from a working NWell tie in the same NWell (#{LAYOUT_RULES}, LU.a)"],
  ["ROW.TAP.b", "N+ Activ in PWell farther than #{LIMIT['tap_reach_substrate']} um from a working substrate tie (#{LAYOUT_RULES}, LU.b)"],
  ["ROW.TAP.c", "NWell holding P+ Activ and no working NWell tie (#{LAYOUT_RULES}, LU.a)"],
  ["ROW.RAIL.a", "row edge without a Metal1 rail #{LIMIT['rail_width']} um wide along its whole length (#{KIT_LEF}, VDD and VSS pins)"],
  ["ROW.RAIL.b", "rail broken or notched within #{LIMIT['rail_width']} um of an abutment (#{KIT_LEF}, VDD and VSS pins)"],
  ["ROW.PIN.a", "pin of a row cell on a layer other than Metal1.pin (#{KIT_LEF}, pins)"],
  ["ROW.PIN.b", "pin shape without one label name of its layer, or label without a pin shape (SG13G2 kit layer table, pin and text purposes)"],
  ["ROW.ABUT.a", "gap of more than #{LIMIT['abut_gap']} um between the boundaries of neighbouring cells in a row, or a row cell turned out of its row (#{ROW_DEFINITION})"],
  ["ROW.ABUT.b", "cell boundaries overlapping by more than #{LIMIT['abut_overlap']} um (#{ROW_DEFINITION})"],
  ["ROW.ABUT.c", "NWell or pSD not running straight across a fill or decap cell and its abutments (#{ROW_DEFINITION})"]
]

# LAYOUT
input_path = variable("input")
report_path = variable("report")
gui = RBA::Application.instance && RBA::Application.instance.main_window
if input_path
  raise "rows.drc: #{input_path}: no such file" unless File.file?(input_path)
  layout = RBA::Layout.new
  begin
    layout.read(input_path)
  rescue => error
    raise "rows.drc: #{input_path}: not a readable layout (#{error.message.lines.first.to_s.strip})"
  end
  top_name = variable("topcell")
  if top_name
    top = layout.cell(top_name)
    raise "rows.drc: #{input_path}: no cell #{top_name}" unless top
  else
    tops = layout.top_cells
    raise "rows.drc: #{input_path}: #{tops.size} top cells, pass -rd topcell=NAME" unless tops.size == 1
    top = tops[0]
  end
elsif gui && RBA::CellView.active.is_valid?
  layout = RBA::CellView.active.layout
  top = RBA::CellView.active.cell
else
  raise "rows.drc: input is not set (pass -rd input=FILE)"
end
raise "rows.drc: report is not set (pass -rd report=FILE.lyrdb)" unless report_path || gui

DBU = layout.dbu
def dbu(um)
  (um / DBU).round
end
ROW_HEIGHT = dbu(LIMIT["row_height"])
HALF_RAIL = dbu(LIMIT["rail_width"] / 2)

def layer_index(layout, pair)
  layout.find_layer(pair[0], pair[1])
end

def flat(layout, top, pair)
  index = layer_index(layout, pair)
  index ? RBA::Region.new(top.begin_shapes_rec(index)) : RBA::Region.new
end

activ = flat(layout, top, ACTIV)
gatpoly = flat(layout, top, GATPOLY)
cont = flat(layout, top, CONT)
psd = flat(layout, top, PSD)
nwell = flat(layout, top, NWELL).merged
metal1 = flat(layout, top, METAL1).merged

# ROW CELLS
# A row cell is one whose own prBoundary is a row high. The block's top cell
# carries the die area on prBoundary and is neither judged nor counted.
Placed = Struct.new(:name, :box)
placed = []
turned = []
other_heights = []
row_cells = {}
boundary_index = layer_index(layout, BOUNDARY)
if boundary_index
  iterator = top.begin_shapes_rec(boundary_index)
  until iterator.at_end?
    cell = iterator.cell
    box = iterator.shape.bbox.transformed(iterator.trans)
    if iterator.shape.bbox.height != ROW_HEIGHT
      other_heights << Placed.new(cell.name, box) unless cell.cell_index == top.cell_index
    elsif iterator.trans.angle % 180 != 0 || iterator.trans.mag != 1
      turned << Placed.new(cell.name, box)
      row_cells[cell.name] = cell
    else
      placed << Placed.new(cell.name, box)
      row_cells[cell.name] = cell
    end
    iterator.next
  end
end

rows = placed.group_by { |cell| [cell.box.bottom, cell.box.top] }
rows.each_value { |cells| cells.sort_by! { |cell| [cell.box.left, cell.box.right] } }

# Rows lie on a grid of the row height from the commonest bottom edge.
origin = placed.map { |cell| cell.box.bottom % ROW_HEIGHT }.tally.max_by { |residue, count| [count, -residue] }&.first
on_grid, off_grid = placed.partition { |cell| (cell.box.bottom - origin) % ROW_HEIGHT == 0 }
grid_rows = on_grid.map { |cell| cell.box.bottom }.uniq.sort

# REPORT
rdb = RBA::ReportDatabase.new("pinch-check row deck")
rdb.top_cell_name = top.name
rdb.original_file = input_path.to_s
rdb_top = rdb.create_cell(top.name)
to_um = RBA::CplxTrans.new(DBU)
category = {}
RULES.each do |name, message|
  category[name] = rdb.create_category(name)
  category[name].description = message
end
not_judged = rdb.create_category("not judged")
not_judged.description = "placed cells whose prBoundary is not one row high, not judged as row cells"
other_heights.each do |cell|
  item = rdb.create_item(rdb_top.rdb_id, not_judged.rdb_id)
  item.add_value(RBA::DBox.new(cell.box.left * DBU, cell.box.bottom * DBU, cell.box.right * DBU, cell.box.top * DBU))
  item.add_value(cell.name)
end
not_run = rdb.create_category("not run")
not_run.description = "rules that did not run, with the reason"
figures = rdb.create_category("figures")
figures.description = "worst distance from Activ to a working tie in each row, um"
figure = {}
["ROW.TAP.a", "ROW.TAP.b"].each do |name|
  figure[name] = rdb.create_category(figures, name)
  figure[name].description = name == "ROW.TAP.a" ? "P+ Activ in NWell to an NWell tie in the same NWell" : "N+ Activ in PWell to a substrate tie"
end

def mark(rdb, cell, category, to_um, region)
  rdb.create_items(cell.rdb_id, category.rdb_id, to_um, region) unless region.is_empty?
end

def skip(rdb, not_run, name, reason)
  rdb.create_category(not_run, name).description = reason
end

raise "rows.drc: #{input_path || top.name}: no row cell, no prBoundary #{LIMIT['row_height']} um high" if placed.empty? && turned.empty?

# RAILS AND TIES
# A rail line is VDD where NWell covers more than half of its band, so one
# cell with NWell over its VSS rail does not turn the line. A tie works
# within tie_extension of a Cont on its own Activ polygon, butted or not,
# that lies in Metal1 of its rail.
lines = {}
placed.each do |cell|
  box = cell.box
  [box.bottom, box.top].each do |y|
    (lines[y] ||= RBA::Region.new).insert(RBA::Box.new(box.left, y - HALF_RAIL, box.right, y + HALF_RAIL))
  end
end
rail_bands = RBA::Region.new
vdd_bands = RBA::Region.new
lines.each_value do |band|
  band.merge
  rail_bands += band
  vdd_bands += band if (band & nwell).area * 2 > band.area
end
rail_bands.merge
vss_bands = rail_bands - vdd_bands
vdd_metal = metal1.overlapping(vdd_bands)
vss_metal = metal1.overlapping(vss_bands)

# A tie joins its Cont through Activ outside gates, not through a channel.
activ_joined = (activ - gatpoly).merged
extension = dbu(LIMIT["tie_extension"])
def working(ties, activ_joined, contacts, extension)
  tie_activ = activ_joined.interacting(ties).overlapping(contacts)
  ties.interacting(tie_activ) & (contacts & tie_activ).sized(extension)
end
nwell_ties = (activ & nwell - psd).merged
substrate_ties = (activ & psd - nwell).merged
working_nwell_ties = working(nwell_ties, activ_joined, cont.inside(vdd_metal), extension).merged
working_substrate_ties = working(substrate_ties, activ_joined, cont.inside(vss_metal), extension).merged
p_activ = (activ & psd & nwell).merged
n_activ = (activ - psd - nwell).merged

# TAP REACH
# A polygon of that many sides drawn round the circle: exact along the axes
# and long between them by 1 / cos(pi / corners) - 1.
def round_polygon(radius, corners)
  outer = radius / Math.cos(Math::PI / corners)
  RBA::Polygon.new((0...corners).map do |k|
    angle = (k + 0.5) * 2 * Math::PI / corners
    RBA::Point.new((outer * Math.cos(angle)).round, (outer * Math.sin(angle)).round)
  end)
end

# The straight reach, 256 sides: at most 0.002 um long at 20 um.
def reach(ties, radius)
  ties.is_empty? ? RBA::Region.new : ties.minkowski_sum(round_polygon(radius, 256)).merged
end

# Reach inside a well: grown 0.5 um at a time by 16 sides, and clipped to the
# well after each step. ROW.TAP.a takes the part of the straight reach that
# this growth also covers, so in a convex well the reach stays the straight
# one. Where the well bends, the growth is up to 2% long between the axes,
# and a step may cut a corner of the well by at most 0.15 um.
STRIDE = dbu(0.5)
def reach_inside(ties, well, radius)
  grown = ties.dup
  strides = [STRIDE] * (radius / STRIDE) + [radius % STRIDE].reject(&:zero?)
  strides.each { |stride| grown = (grown.minkowski_sum(round_polygon(stride, 16)) & well).merged }
  grown
end

# Pairs of Activ and the ties that may reach it, for the figures.
nwell_groups = []
tapless_nwell = RBA::Region.new
nwell.each do |polygon|
  well = RBA::Region.new(polygon)
  inside = p_activ.interacting(well)
  next if inside.is_empty?
  ties = working_nwell_ties.interacting(well)
  if ties.is_empty?
    tapless_nwell.insert(polygon)
  else
    nwell_groups << [inside, ties]
    radius = dbu(LIMIT["tap_reach_nwell"])
    mark(rdb, rdb_top, category["ROW.TAP.a"], to_um, inside - (reach(ties, radius) & reach_inside(ties, well, radius)))
  end
end
mark(rdb, rdb_top, category["ROW.TAP.c"], to_um, tapless_nwell)
mark(rdb, rdb_top, category["ROW.TAP.b"], to_um, n_activ - reach(working_substrate_ties, dbu(LIMIT["tap_reach_substrate"])))

# WORST DISTANCE IN EACH ROW
# Sample the boundary and the inside of each Activ piece every 0.2 um, then
# refine the worst samples, along their edge or by climbing inside.
def distance_to(x, y, box)
  dx = [box.left - x, 0, x - box.right].max
  dy = [box.bottom - y, 0, y - box.top].max
  Math.hypot(dx, dy)
end

def tie_boxes(ties)
  boxes = []
  ties.merged.each do |polygon|
    if polygon.is_box?
      boxes << polygon.bbox
    else
      polygon.decompose_trapezoids.each { |piece| boxes << piece.bbox }
    end
  end
  boxes
end

def box_gap(a, b)
  dx = [b.left - a.right, 0, a.left - b.right].max
  dy = [b.bottom - a.top, 0, a.bottom - b.top].max
  Math.hypot(dx, dy)
end

def box_far(a, b)
  dx = [(b.right - a.left).abs, (a.right - b.left).abs].max
  dy = [(b.top - a.bottom).abs, (a.top - b.bottom).abs].max
  Math.hypot(dx, dy)
end

def nearest(x, y, boxes)
  boxes.map { |box| distance_to(x, y, box) }.min
end

# Distance to the nearest box, and that box's index.
def nearest_with(x, y, boxes)
  boxes.each_with_index.map { |box, index| [distance_to(x, y, box), index] }.min
end

def worst_distance(pieces, boxes, step)
  edges = []
  points = []
  best = 0.0
  # No point of a piece lies farther than its bound, so pieces whose bound
  # cannot beat the best sample so far are passed over.
  bounded = pieces.map { |piece| [boxes.map { |box| box_far(piece.bbox, box) }.min, piece] }
  bounded.sort_by { |bound, _| -bound }.each do |bound, piece|
    next if bound <= best
    frame = piece.bbox
    near = boxes.select { |box| box_gap(frame, box) <= bound }
    piece.each_edge do |edge|
      line = [edge.p1.x.to_f, edge.p1.y.to_f, (edge.p2.x - edge.p1.x).to_f, (edge.p2.y - edge.p1.y).to_f, near]
      steps = [(edge.length / step).ceil, 1].max
      samples = (0..steps).map do |k|
        t = k.to_f / steps
        nearest_with(line[0] + line[2] * t, line[1] + line[3] * t, near)
      end
      best = [best, samples.map(&:first).max].max
      # Where one box is nearest at both ends of an interval, its distance,
      # convex along the edge, bounds the interval by its ends.
      samples.each_cons(2).with_index do |(a, b), k|
        next if a[1] == b[1]
        edges << [(a[0] + b[0] + edge.length.to_f / steps) / 2, line, k, steps]
      end
    end
    # With ties on several sides the worst point can lie inside the piece.
    # A box is gridded edge to edge; a grid cell whose corners share their
    # nearest box is bounded by its corners, as in an edge interval.
    if piece.is_box?
      columns = [(frame.width.to_f / step).ceil, 1].max
      layers = [(frame.height.to_f / step).ceil, 1].max
      xs = (0..columns).map { |i| frame.left + frame.width.to_f * i / columns }
      ys = (0..layers).map { |j| frame.bottom + frame.height.to_f * j / layers }
      grid = xs.map { |x| ys.map { |y| nearest_with(x, y, near) } }
      best = [best, grid.flatten(1).map(&:first).max].max
      half_diagonal = Math.hypot(frame.width.to_f / columns, frame.height.to_f / layers) / 2
      (0...columns).each do |i|
        (0...layers).each do |j|
          corners = [[i, j], [i + 1, j], [i, j + 1], [i + 1, j + 1]]
          next if corners.map { |a, b| grid[a][b][1] }.uniq.size == 1
          a, b = corners.max_by { |a, b| grid[a][b][0] }
          points << [grid[a][b][0] + half_diagonal, piece, near, xs[a], ys[b]]
        end
      end
    else
      (frame.left + step / 2).step(frame.right, step) do |x|
        (frame.bottom + step / 2).step(frame.top, step) do |y|
          next unless piece.inside?(RBA::Point.new(x, y))
          value = nearest(x.to_f, y.to_f, near)
          best = [best, value].max
          points << [value + step * 0.71, piece, near, x.to_f, y.to_f]
        end
      end
    end
  end
  # Intervals of an edge and grid cells where the nearest box changes are
  # refined, highest bound first, until none can beat the worst found. A
  # point lies within half a cell's diagonal of a corner and is at most that
  # much farther.
  worst = best
  ratio = (Math.sqrt(5) - 1) / 2
  edges.sort_by { |bound, *| -bound }.each do |bound, line, k, steps|
    break if bound <= worst
    x, y, dx, dy, near = line
    along = lambda { |t| nearest(x + dx * t, y + dy * t, near) }
    low = k.to_f / steps
    high = (k + 1).to_f / steps
    32.times do
      a = high - ratio * (high - low)
      b = low + ratio * (high - low)
      along.call(a) < along.call(b) ? low = a : high = b
    end
    worst = [worst, along.call((low + high) / 2)].max
  end
  # Climb from inside samples in 32 directions, halving the stride. The
  # worst point is a ridge or a peak between ties, where fewer directions
  # stall short of it.
  directions = (0...32).map { |k| [Math.cos(k * Math::PI / 16), Math.sin(k * Math::PI / 16)] }
  points.sort_by { |bound, *| -bound }.each do |bound, piece, near, x, y|
    break if bound <= worst
    value = nearest(x, y, near)
    stride = step / 2.0
    while stride >= 0.5
      moves = directions.map { |i, j| [x + i * stride, y + j * stride] }
      if piece.is_box?
        frame = piece.bbox
        moves.select! { |u, v| u >= frame.left && u <= frame.right && v >= frame.bottom && v <= frame.top }
      else
        moves.select! { |u, v| piece.inside?(RBA::Point.new(u.round, v.round)) }
      end
      better = moves.map { |u, v| [nearest(u, v, near), u, v] }.max_by(&:first)
      if better && better[0] > value
        value, x, y = better
      else
        stride /= 2
      end
    end
    worst = [worst, value].max
  end
  worst
end

step = dbu(0.2)
nwell_figures = nwell_groups.map { |inside, ties| [inside, tie_boxes(ties)] }
substrate_figures = [[n_activ, tie_boxes(working_substrate_ties)]]
rows.keys.sort.each do |bottom, top_edge|
  cells = rows[[bottom, top_edge]]
  frame = RBA::Box.new(cells.map { |cell| cell.box.left }.min, bottom, cells.map { |cell| cell.box.right }.max, top_edge)
  band = RBA::Region.new(frame)
  frame_um = RBA::DBox.new(frame.left * DBU, bottom * DBU, frame.right * DBU, top_edge * DBU)
  [["ROW.TAP.a", nwell_figures, p_activ, !(p_activ & tapless_nwell & band).is_empty?],
   ["ROW.TAP.b", substrate_figures, n_activ, working_substrate_ties.is_empty?]].each do |name, groups, activ_all, tieless|
    next if (activ_all & band).is_empty?
    item = rdb.create_item(rdb_top.rdb_id, figure[name].rdb_id)
    item.add_value(frame_um)
    if tieless
      item.add_value("no working tie")
      next
    end
    worst = 0.0
    groups.each do |inside, boxes|
      next unless inside.bbox.overlaps?(frame)
      list = []
      (inside & band).merged.each { |piece| list << piece }
      worst = [worst, worst_distance(list, boxes, step)].max unless list.empty?
    end
    item.add_value((worst * DBU).round(3))
  end
end

# RAILS
# An uncovered piece of a rail band lying within one rail width of an
# abutment on its line is a break across the abutment; any other is a rail
# short of the row edge.
abutment_x = Hash.new { |hash, y| hash[y] = [] }
rows.each do |(bottom, top_edge), cells|
  cells.each_cons(2) do |left, right|
    next unless left.box.right == right.box.left
    abutment_x[bottom] << right.box.left
    abutment_x[top_edge] << right.box.left
  end
end
near_abutment = RBA::Region.new
far_from_abutment = RBA::Region.new
window = dbu(LIMIT["rail_width"])
(rail_bands - metal1).merged.each do |piece|
  frame = piece.bbox
  line = lines.keys.min_by { |y| (frame.center.y - y).abs }
  if abutment_x[line].any? { |x| frame.left >= x - window && frame.right <= x + window }
    near_abutment.insert(piece)
  else
    far_from_abutment.insert(piece)
  end
end
mark(rdb, rdb_top, category["ROW.RAIL.a"], to_um, far_from_abutment)
mark(rdb, rdb_top, category["ROW.RAIL.b"], to_um, near_abutment)

# ABUTMENT
# Every part of a row on the grid, from its first boundary to its last, is
# covered by a boundary of any height; no two boundaries overlap, whatever
# their rows. Row cells off the grid, turned or magnified are flagged with
# the gaps they leave.
boxes = (placed + turned + other_heights).map(&:box)
gaps = RBA::Region.new
gap_limit = dbu(LIMIT["abut_gap"])
grid_rows.each do |bottom|
  inside = boxes.select { |box| box.top > bottom && box.bottom < bottom + ROW_HEIGHT }
  extent = RBA::Box.new(inside.map(&:left).min, bottom, inside.map(&:right).max, bottom + ROW_HEIGHT)
  covered = RBA::Region.new
  inside.each { |box| covered.insert(box) }
  (RBA::Region.new(extent) - covered).merged.each do |piece|
    gaps.insert(piece) if piece.bbox.width > gap_limit || piece.bbox.height < ROW_HEIGHT
  end
end
(turned + off_grid).each { |cell| gaps.insert(cell.box) }
mark(rdb, rdb_top, category["ROW.ABUT.a"], to_um, gaps.merged)

overlaps = RBA::Region.new
overlap_limit = dbu(LIMIT["abut_overlap"])
active = []
boxes.sort_by { |box| [box.left, box.bottom] }.each do |box|
  active.select! { |other| other.right > box.left }
  active.each do |other|
    common = other & box
    next if common.empty? || common.height <= 0 || common.width <= overlap_limit
    overlaps.insert(common)
  end
  active << box
end
overlaps.merged_semantics = false
mark(rdb, rdb_top, category["ROW.ABUT.b"], to_um, overlaps)

# CELL ROLES
# Fill and decap cells are CORE SPACER in a LEF; a library may name more.
Macro = Struct.new(:cell_class, :pins)
Pin = Struct.new(:name, :use, :layers, :rects)
def read_lef(path)
  raise "rows.drc: #{path}: no such LEF file" unless File.file?(path)
  macros = {}
  macro = nil
  pin = nil
  layer = nil
  File.foreach(path).with_index(1) do |line, number|
    words = line.sub(/#.*/, "").split
    next if words.empty?
    case words[0]
    when "MACRO"
      macro = Macro.new("", [])
      macros[words[1]] = macro
    when "CLASS"
      macro.cell_class = words[1..].join(" ").delete_suffix(";").strip if macro && pin.nil?
    when "PIN"
      pin = Pin.new(words[1], "SIGNAL", [], []) if macro
      macro.pins << pin if pin
    when "USE"
      pin.use = words[1] if pin
    when "LAYER"
      layer = words[1]
      pin.layers << layer if pin
    when "RECT"
      pin.rects << [layer] + words[1, 4].map { |w| Float(w) rescue raise("rows.drc: #{path}:#{number}: bad RECT") } if pin
    when "END"
      if pin && words[1] == pin.name
        pin = nil
      elsif macro && macros.key?(words[1]) && macros[words[1]].equal?(macro)
        macro = nil
      end
    end
  end
  macros
end

lef_paths = (variable("lef") || "").split(",").map(&:strip).reject(&:empty?)
macros = {}
lef_paths.each { |path| macros.merge!(read_lef(path)) }
spacer_names = (variable("spacers") || "").split(",").map(&:strip).reject(&:empty?)
spacers = spacer_names + macros.select { |_, macro| macro.cell_class == "CORE SPACER" }.keys

# FILL AND DECAP ABUTMENT
# Take each fill or decap cell with a sliver of each neighbour it abuts, and
# flag NWell or pSD that does not run straight across the whole window.
if lef_paths.empty? && spacer_names.empty?
  skip(rdb, not_run, "ROW.ABUT.c", "no cell roles: no LEF and no role list names the fill and decap cells")
else
  breaks = RBA::Region.new
  merged_psd = psd.merged
  rows.each do |(bottom, top_edge), cells|
    next unless cells.any? { |cell| spacers.include?(cell.name) }
    row_box = RBA::Region.new(RBA::Box.new(cells.first.box.left - 1, bottom, cells.map { |cell| cell.box.right }.max + 1, top_edge))
    row_layers = [(nwell & row_box).merged, (merged_psd & row_box).merged]
    cells.each_with_index do |cell, index|
      next unless spacers.include?(cell.name)
      box = cell.box
      left = index > 0 && cells[index - 1].box.right == box.left ? 1 : 0
      right = index + 1 < cells.size && cells[index + 1].box.left == box.right ? 1 : 0
      frame = RBA::Box.new(box.left - left, box.bottom, box.right + right, box.top)
      row_layers.each do |layer|
        inside = (layer & RBA::Region.new(frame)).merged
        across = RBA::Region.new
        inside.decompose_trapezoids_to_region.each do |piece|
          across.insert(RBA::Box.new(frame.left, piece.bbox.bottom, frame.right, piece.bbox.top))
        end
        breaks += across - inside
      end
    end
  end
  mark(rdb, rdb_top, category["ROW.ABUT.c"], to_um, breaks.merged)
end

# PINS
# Judged once per row cell with its own sub-cells, in the cell's coordinates.
# The GDS and the LEF each give one item for a pin on another layer than
# Metal1.
def texts(cell, index)
  result = []
  iterator = cell.begin_shapes_rec(index)
  until iterator.at_end?
    result << iterator.shape.text.transformed(iterator.trans) if iterator.shape.is_text?
    iterator.next
  end
  result
end

row_cells.each do |name, cell|
  rdb_cell = nil
  cell_marks = lambda do |rule, region|
    next if region.is_empty?
    rdb_cell ||= rdb.create_cell(name)
    rdb.create_items(rdb_cell.rdb_id, category[rule].rdb_id, to_um, region)
  end
  wrong_layer = RBA::Region.new
  unpaired = RBA::Region.new
  PIN_LAYERS.each_key do |number|
    pin_index = layout.find_layer(number, PIN_PURPOSE)
    text_index = layout.find_layer(number, TEXT_PURPOSE)
    # A pin may be drawn as several touching shapes under one label.
    pins = pin_index ? RBA::Region.new(cell.begin_shapes_rec(pin_index)).merged : RBA::Region.new
    labels = (pin_index ? texts(cell, pin_index) : []) + (text_index ? texts(cell, text_index) : [])
    next if pins.is_empty? && labels.empty?
    wrong_layer += pins unless number == ROW_PIN_LAYER
    pins.each do |polygon|
      names = labels.select { |text| polygon.inside?(text.trans.disp.to_p) }.map(&:string).uniq
      unpaired.insert(polygon) unless names.size == 1
    end
    labels.each do |text|
      point = text.trans.disp.to_p
      inside = false
      pins.each { |polygon| inside ||= polygon.inside?(point) }
      next if inside
      unpaired.insert(RBA::Box.new(point, point).enlarged(dbu(0.05), dbu(0.05)))
    end
  end
  macro = macros[name]
  if macro
    macro.pins.each do |pin|
      next if %w(POWER GROUND).include?(pin.use.delete_suffix(";"))
      next if (pin.layers - [PIN_LAYERS[ROW_PIN_LAYER]]).empty?
      frame = RBA::Box.new
      pin.rects.each do |layer, x1, y1, x2, y2|
        frame += RBA::Box.new(dbu(x1), dbu(y1), dbu(x2), dbu(y2)) unless layer == PIN_LAYERS[ROW_PIN_LAYER]
      end
      wrong_layer.insert(frame.empty? ? RBA::Box.new(0, 0, 1, 1) : frame)
    end
  end
  wrong_layer.merged_semantics = false
  cell_marks.call("ROW.PIN.a", wrong_layer)
  unpaired.merged_semantics = false
  cell_marks.call("ROW.PIN.b", unpaired)
end

# OUTPUT
rdb.save(report_path) if report_path
if gui
  view = RBA::LayoutView.current
  view.show_rdb(view.add_rdb(rdb), view.active_cellview_index) if view
end
