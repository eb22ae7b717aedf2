# Row rules that the kit's decks leave to the library designer.
#
#   klayout -b -r decks/rows.drc -rd input=ROW.gds -rd report=ROW.lyrdb \
#     -rd row_height=3.78 -rd tap_reach_nwell=20 -rd tap_reach_substrate=20 \
#     -rd tie_extension=6 -rd rail_width=0.44 -rd abut_gap=0 -rd abut_overlap=0 \
#     [-rd topcell=NAME] [-rd lef=A.lef,B.lef] [-rd spacers=CELL,CELL]
#
# With -rd batch=LIST in place of input, report and topcell, the deck judges
# every layout that LIST names, one a line: input, report and an optional top
# cell, separated by tabs. The limits, LEF files and spacers hold for all of
# them. A layout that fails is named on standard error, the others are still
# judged, and the deck then stops with an error.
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

LEF_PATHS = (variable("lef") || "").split(",").map(&:strip).reject(&:empty?)
MACROS = {}
LEF_PATHS.each { |path| MACROS.merge!(read_lef(path)) }
SPACER_NAMES = (variable("spacers") || "").split(",").map(&:strip).reject(&:empty?)
SPACERS = SPACER_NAMES + MACROS.select { |_, macro| macro.cell_class == "CORE SPACER" }.keys

# LAYOUT
def read_layout(input_path, top_name)
  raise "rows.drc: #{input_path}: no such file" unless File.file?(input_path)
  layout = RBA::Layout.new
  begin
    layout.read(input_path)
  rescue => error
    raise "rows.drc: #{input_path}: not a readable layout (#{error.message.lines.first.to_s.strip})"
  end
  if top_name
    top = layout.cell(top_name)
    raise "rows.drc: #{input_path}: no cell #{top_name}" unless top
  else
    tops = layout.top_cells
    raise "rows.drc: #{input_path}: #{tops.size} top cells, pass -rd topcell=NAME" unless tops.size == 1
    top = tops[0]
  end
  [layout, top]
end

def flat(layout, top, pair)
  index = layout.find_layer(pair[0], pair[1])
  index ? RBA::Region.new(top.begin_shapes_rec(index)) : RBA::Region.new
end

# Row, line and bucket index of a coordinate, on a grid of the given pitch.
def slots(low, high, pitch, origin = 0)
  ((low - origin).div(pitch)..(high - 1 - origin).div(pitch))
end

# Polygons tagged by their index, so that one boolean operation keeps each
# tagged piece apart from the others.
def tagged(polygons)
  region = RBA::Region.new
  polygons.each_with_index { |polygon, index| region.insert(RBA::PolygonWithProperties.new(polygon, { 0 => index })) }
  region
end

# Plain polygons of a tagged region, by tag.
def by_tag(region)
  groups = Hash.new { |hash, key| hash[key] = [] }
  region.each { |polygon| groups[polygon.properties[0]] << RBA::Polygon.new(polygon) }
  groups
end

# TAP REACH GEOMETRY
# A tie is kept as its trapezoids, each with its bounding box [left, bottom,
# right, top] and, where it is not a box, its corners for the exact distance.
Tie = Struct.new(:box, :shape, :corners)

def ties_of(polygons)
  ties = []
  polygons.each do |polygon|
    pieces = polygon.is_box? ? [polygon] : polygon.decompose_trapezoids
    pieces.each do |piece|
      frame = piece.bbox
      points = piece.is_a?(RBA::SimplePolygon) ? piece.each_point.to_a : piece.each_point_hull.to_a
      corners = piece.is_box? ? nil : points.map { |point| [point.x.to_f, point.y.to_f] }
      ties << Tie.new([frame.left, frame.bottom, frame.right, frame.top], piece, corners)
    end
  end
  ties
end

def gap(frame, box)
  dx = [box[0] - frame[2], 0, frame[0] - box[2]].max
  dy = [box[1] - frame[3], 0, frame[1] - box[3]].max
  Math.sqrt(dx * dx + dy * dy)
end

def segment_distance(x, y, x1, y1, x2, y2)
  dx, dy = x2 - x1, y2 - y1
  length = dx * dx + dy * dy
  share = length > 0 ? (((x - x1) * dx + (y - y1) * dy) / length).clamp(0.0, 1.0) : 0.0
  Math.hypot(x1 + dx * share - x, y1 + dy * share - y)
end

# Distance to a tie: to its box, or to its convex trapezoid where it has
# slanted sides.
def tie_distance(x, y, tie)
  l, b, r, t = tie.box
  dx = l > x ? l - x : (x > r ? x - r : 0)
  dy = b > y ? b - y : (y > t ? y - t : 0)
  box_distance = Math.sqrt(dx * dx + dy * dy)
  corners = tie.corners
  return box_distance unless corners
  inside = true
  best = Float::INFINITY
  corners.each_with_index do |(x1, y1), k|
    x2, y2 = corners[(k + 1) % corners.size]
    inside = false if (x2 - x1) * (y - y1) - (y2 - y1) * (x - x1) > 0
    distance = segment_distance(x, y, x1, y1, x2, y2)
    best = distance if distance < best
  end
  inside ? 0.0 : best
end

# Greatest distance from any point of the frame to the tie. The distance is
# convex, so it peaks at a corner; to a box its x and y parts peak apart.
def reach_bound(frame, tie)
  if tie.corners
    return [[frame[0], frame[1]], [frame[2], frame[1]], [frame[0], frame[3]], [frame[2], frame[3]]].map { |x, y| tie_distance(x, y, tie) }.max
  end
  box = tie.box
  dx = [box[0] - frame[0], frame[2] - box[2], 0].max
  dy = [box[1] - frame[1], frame[3] - box[3], 0].max
  Math.sqrt(dx * dx + dy * dy)
end

def cell_bound(frame, ties)
  ties.map { |tie| reach_bound(frame, tie) }.min
end

def nearest(x, y, ties)
  ties.map { |tie| tie_distance(x, y, tie) }.min || Float::INFINITY
end

# The frame with the part of the box that holds the nearest point to any
# point of the frame; each straight line to a nearest point lies inside it.
def joint_box(frame, box)
  near = [frame[0].clamp(box[0], box[2]), frame[1].clamp(box[1], box[3]),
          frame[2].clamp(box[0], box[2]), frame[3].clamp(box[1], box[3])]
  [[frame[0], near[0]].min, [frame[1], near[1]].min, [frame[2], near[2]].max, [frame[3], near[3]].max]
end

# TIE TREE
# Ties in a tree of boxes, each node with the box round its ties, so that a
# search for the ties near a piece costs the depth of the tree, however far
# the nearest tie lies.
Node = Struct.new(:box, :ties, :low, :high)
LEAF = 8

def tie_tree(ties)
  return nil if ties.empty?
  box = [ties.map { |tie| tie.box[0] }.min, ties.map { |tie| tie.box[1] }.min,
         ties.map { |tie| tie.box[2] }.max, ties.map { |tie| tie.box[3] }.max]
  return Node.new(box, ties, nil, nil) if ties.size <= LEAF
  across = box[2] - box[0] >= box[3] - box[1] ? [0, 2] : [1, 3]
  sorted = ties.sort_by { |tie| tie.box[across[0]] + tie.box[across[1]] }
  half = sorted.size / 2
  Node.new(box, nil, tie_tree(sorted[0...half]), tie_tree(sorted[half..]))
end

# Ties whose box lies within radius of the frame.
def ties_near(tree, frame, radius)
  found = []
  nodes = tree ? [tree] : []
  until nodes.empty?
    node = nodes.pop
    next if gap(frame, node.box) > radius
    if node.ties
      node.ties.each { |tie| found << tie if gap(frame, tie.box) <= radius }
    else
      nodes << node.low << node.high
    end
  end
  found
end

# Every tie that can be the nearest to some point of the frame: none lies
# farther than the least reach bound, which a search nearest first finds.
def candidates(tree, frame)
  return [] unless tree
  bound = Float::INFINITY
  nodes = [tree]
  until nodes.empty?
    node = nodes.pop
    next if gap(frame, node.box) >= bound
    if node.ties
      node.ties.each { |tie| bound = [bound, reach_bound(frame, tie)].min }
    else
      nodes.concat([node.low, node.high].sort_by { |child| -gap(frame, child.box) })
    end
  end
  ties_near(tree, frame, bound)
end

# PIECES OF ACTIV
# A piece of Activ is kept as trapezoids [bottom, top, left at bottom, left
# at top, right at bottom, right at top], each with its frame.
def trapezoids(polygon)
  pieces = polygon.is_box? ? [polygon] : polygon.decompose_trapezoids
  pieces.map do |piece|
    frame = piece.bbox
    bottom, top = frame.bottom, frame.top
    points = piece.is_a?(RBA::SimplePolygon) ? piece.each_point.to_a : piece.each_point_hull.to_a
    low = points.select { |point| point.y == bottom }.map(&:x)
    high = points.select { |point| point.y == top }.map(&:x)
    [[bottom, top, low.min, high.min, low.max, high.max], [frame.left, bottom, frame.right, top]]
  end
end

# A point of the trapezoid inside the cell, near its centre, or nil.
def sample(trapezoid, cell)
  bottom, top, left_low, left_high, right_low, right_high = trapezoid
  low = [cell[1], bottom].max
  high = [cell[3], top].min
  return nil if low > high
  height = (top - bottom).to_f
  centre_x = (cell[0] + cell[2]) / 2.0
  heights = [((cell[1] + cell[3]) / 2.0).clamp(low, high), low, high]
  if height > 0
    heights << bottom + (cell[2] - left_low) * height / (left_high - left_low) if left_high != left_low
    heights << bottom + (cell[0] - right_low) * height / (right_high - right_low) if right_high != right_low
  end
  heights.each do |y|
    next if y < low || y > high
    share = height > 0 ? (y - bottom) / height : 0
    left = [cell[0], left_low + (left_high - left_low) * share].max
    right = [cell[2], right_low + (right_high - right_low) * share].min
    return [centre_x.clamp(left, right), y] if left <= right
  end
  nil
end

def corners_of(trapezoid)
  bottom, top, left_low, left_high, right_low, right_high = trapezoid
  [[left_low, bottom], [right_low, bottom], [left_high, top], [right_high, top]]
end

# A cell cut in two across its longer side.
def halves(cell)
  l, b, r, t = cell
  if r - l >= t - b
    middle = (l + r) / 2.0
    [[l, b, middle, t], [middle, b, r, t]]
  else
    middle = (b + t) / 2.0
    [[l, b, r, middle], [l, middle, r, t]]
  end
end

# Greatest distance from the trapezoid to its nearest tie, where it exceeds
# floor, found to within tolerance by branch and bound on cells of its
# frame. A cell's bound is the least reach bound of its ties, and never lies
# more than the cell's diagonal above a point in it. Each cell keeps only the
# ties that can be nearest inside it. With stop, the search ends at the first
# point beyond floor.
def farthest(trapezoid, frame, ties, floor, tolerance, stop = false)
  return Float::INFINITY if ties.empty?
  best = floor
  corners_of(trapezoid).each do |x, y|
    value = nearest(x, y, ties)
    next unless value > best
    best = value
    return best if stop
  end
  cells = [[frame, ties]]
  until cells.empty?
    cell, list = cells.pop
    bound = cell_bound(cell, list)
    next if bound <= best + tolerance
    point = sample(trapezoid, cell)
    next unless point
    near = list.select { |tie| gap(cell, tie.box) <= bound }
    value = nearest(point[0], point[1], near)
    if value > best
      best = value
      return best if stop
    end
    halves(cell).each { |half| cells << [half, near] }
  end
  best
end

# THE WAY THROUGH A WELL
# The shortest way inside a polygon bends only at its reflex corners.
# Corners and ties are joined wherever the straight line between them stays
# inside, and each corner keeps its distance from the nearest tie along such
# lines. Edges and the polygon's trapezoids are kept in a grid, so that a
# line or a point meets only those near it.
Through = Struct.new(:edges, :grid, :pitch, :trapezoids, :pieces, :corners, :distances, :ties)

def edges_of(polygon)
  edges = []
  polygon.each_edge { |edge| edges << [edge.p1.x.to_f, edge.p1.y.to_f, edge.p2.x.to_f, edge.p2.y.to_f] }
  edges
end

def edge_grid(edges, pitch)
  grid = {}
  edges.each_with_index do |(x1, y1, x2, y2), index|
    ([x1, x2].min.div(pitch)..[x1, x2].max.div(pitch)).each do |i|
      ([y1, y2].min.div(pitch)..[y1, y2].max.div(pitch)).each { |j| (grid[[i, j]] ||= []) << index }
    end
  end
  grid
end

# Edges whose grid cells meet the box, each once.
def edges_near(way, left, bottom, right, top)
  found = {}
  pitch = way.pitch
  ((left - 1).div(pitch)..(right + 1).div(pitch)).each do |i|
    ((bottom - 1).div(pitch)..(top + 1).div(pitch)).each do |j|
      (way.grid[[i, j]] || []).each { |index| found[index] = true }
    end
  end
  found.keys.map { |index| way.edges[index] }
end

# Inside or on the boundary: in one of the polygon's trapezoids, with a
# thousandth of a unit to spare.
def covers?(way, x, y)
  pitch = way.pitch
  cell = (way.pieces[[x.floor.div(pitch), y.floor.div(pitch)]] || [])
  cell.any? do |index|
    bottom, top, left_low, left_high, right_low, right_high = way.trapezoids[index]
    next false if y < bottom - 1e-3 || y > top + 1e-3
    share = top > bottom ? ((y - bottom) / (top - bottom).to_f).clamp(0.0, 1.0) : 0.0
    x >= left_low + (left_high - left_low) * share - 1e-3 && x <= right_low + (right_high - right_low) * share + 1e-3
  end
end

# The straight line from a to b stays inside: it is cut where it meets an
# edge, and the middle of each piece must be inside.
def sees?(way, ax, ay, bx, by)
  dx, dy = bx - ax, by - ay
  length = dx * dx + dy * dy
  return covers?(way, ax, ay) if length == 0
  cuts = [0.0, 1.0]
  edges_near(way, [ax, bx].min, [ay, by].min, [ax, bx].max, [ay, by].max).each do |x1, y1, x2, y2|
    ex, ey = x2 - x1, y2 - y1
    across = dx * ey - dy * ex
    if across.abs < 1e-9 * Math.sqrt(length * (ex * ex + ey * ey))
      next unless ((x1 - ax) * dy - (y1 - ay) * dx).abs < 1e-6 * Math.sqrt(length)
      [[x1, y1], [x2, y2]].each { |x, y| cuts << ((x - ax) * dx + (y - ay) * dy) / length }
    else
      share = ((x1 - ax) * ey - (y1 - ay) * ex) / across
      along = ((x1 - ax) * dy - (y1 - ay) * dx) / across
      cuts << share if along >= -1e-9 && along <= 1 + 1e-9
    end
  end
  cuts = cuts.select { |cut| cut >= 0 && cut <= 1 }.sort
  cuts.each_cons(2).all? do |low, high|
    high - low < 1e-9 || covers?(way, ax + dx * (low + high) / 2, ay + dy * (low + high) / 2)
  end
end

def nearest_point(x, y, box)
  [x.clamp(box[0], box[2]), y.clamp(box[1], box[3])]
end

# Corners where the polygon turns away from its inside: on the hull those
# that turn against the hull's sense, on a hole those that turn with it.
def reflex_corners(polygon)
  contours = [[polygon.each_point_hull.to_a, 1]]
  polygon.holes.times { |hole| contours << [polygon.each_point_hole(hole).to_a, -1] }
  corners = []
  contours.each do |points, kind|
    area = 0
    points.each_with_index do |point, k|
      following = points[(k + 1) % points.size]
      area += point.x * following.y - following.x * point.y
    end
    points.each_with_index do |point, k|
      before = points[k - 1]
      after = points[(k + 1) % points.size]
      turn = (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x)
      next if turn == 0
      against = (turn > 0) != (area > 0)
      corners << [point.x.to_f, point.y.to_f] if kind == 1 ? against : !against
    end
  end
  corners
end

def through(polygon, boxes)
  edges = edges_of(polygon)
  frame = polygon.bbox
  pitch = [[frame.width, frame.height].max / 32.0, 1.0].max
  pieces = {}
  shapes = trapezoids(polygon).map(&:first)
  trapezoids(polygon).each_with_index do |(_, box), index|
    ((box[0] - 1).div(pitch)..(box[2] + 1).div(pitch)).each do |i|
      ((box[1] - 1).div(pitch)..(box[3] + 1).div(pitch)).each { |j| (pieces[[i.floor, j.floor]] ||= []) << index }
    end
  end
  way = Through.new(edges, edge_grid(edges, pitch), pitch, shapes, pieces, reflex_corners(polygon), [], boxes)
  way.distances = way.corners.map do |x, y|
    boxes.map do |box|
      u, v = nearest_point(x, y, box)
      sees?(way, x, y, u, v) ? Math.hypot(u - x, v - y) : Float::INFINITY
    end.min || Float::INFINITY
  end
  # Dijkstra over the corners.
  done = Array.new(way.corners.size, false)
  way.corners.size.times do
    current = (0...way.corners.size).reject { |k| done[k] }.min_by { |k| way.distances[k] }
    break if current.nil? || way.distances[current].infinite?
    done[current] = true
    x, y = way.corners[current]
    way.corners.each_with_index do |(u, v), k|
      next if done[k]
      step = way.distances[current] + Math.hypot(u - x, v - y)
      way.distances[k] = step if step < way.distances[k] && sees?(way, x, y, u, v)
    end
  end
  way
end

# The shortest of the ways from a point: straight to a tie in sight, or to a
# corner in sight and on from it. Ways are tried shortest first, so the
# first in sight is the answer.
def through_distance(x, y, way)
  ways = way.ties.map { |box| u, v = nearest_point(x, y, box); [Math.hypot(u - x, v - y), u, v] }
  way.corners.each_with_index { |(u, v), k| ways << [way.distances[k] + Math.hypot(u - x, v - y), u, v] }
  ways.sort_by(&:first).each do |distance, u, v|
    return Float::INFINITY if distance.infinite?
    return distance if sees?(way, x, y, u, v)
  end
  Float::INFINITY
end

# Greatest way through the well from the trapezoid to its nearest tie, to
# within tolerance. Inside a convex cell of the piece the way changes no
# faster than the straight distance, so a cell is bounded by a point in it
# and its diagonal.
def farthest_through(trapezoid, frame, way, tolerance)
  best = corners_of(trapezoid).map { |x, y| through_distance(x, y, way) }.max
  return best if best.infinite?
  cells = [frame]
  until cells.empty?
    cell = cells.pop
    point = sample(trapezoid, cell)
    next unless point
    value = through_distance(point[0], point[1], way)
    return value if value.infinite?
    best = value if value > best
    next if value + Math.hypot(cell[2] - cell[0], cell[3] - cell[1]) <= best + tolerance
    cells.concat(halves(cell))
  end
  best
end

# The way is found inside the well clipped to a window round the piece, on a
# coarse grid so that pieces near each other share it. A way no longer than
# the window's margin stays inside it, so the margin doubles until the
# greatest way fits, or the window holds the whole well.
def farthest_in_well(trapezoid, frame, well, tree, margin, tolerance, ways)
  loop do
    step = margin.ceil
    window = RBA::Box.new((frame[0] - margin).floor.div(step) * step, (frame[1] - margin).floor.div(step) * step,
                          -((-(frame[2] + margin)).floor.div(step)) * step, -((-(frame[3] + margin)).floor.div(step)) * step)
    whole = window.contains?(well.bbox.p1) && window.contains?(well.bbox.p2)
    point = sample(trapezoid, frame)
    parts = ways[whole ? well.bbox.to_s : [well.bbox.to_s, window.to_s]] ||= begin
      clipped = whole ? [well] : (RBA::Region.new(well) & RBA::Region.new(window)).each.map { |polygon| RBA::Polygon.new(polygon) }
      clipped.map do |polygon|
        frame_of = polygon.bbox
        boxes = ties_near(tree, [frame_of.left, frame_of.bottom, frame_of.right, frame_of.top], 0).map do |tie|
          box = tie.box
          [[box[0], window.left].max, [box[1], window.bottom].max, [box[2], window.right].min, [box[3], window.top].min]
        end
        through(polygon, boxes)
      end
    end
    part = parts.find { |candidate| covers?(candidate, point[0], point[1]) }
    worst = part ? farthest_through(trapezoid, frame, part, tolerance) : Float::INFINITY
    raise "rows.drc: no way found through the NWell at #{well.bbox} to a tie" if whole && worst.infinite?
    return worst if whole || worst <= margin
    margin *= 2
  end
end

# REACH POLYGONS
# A polygon of that many sides drawn round the circle: exact along the axes
# and long between them by 1 / cos(pi / corners) - 1.
def round_polygon(radius, corners)
  outer = radius / Math.cos(Math::PI / corners)
  RBA::Polygon.new((0...corners).map do |k|
    angle = (k + 0.5) * 2 * Math::PI / corners
    RBA::Point.new((outer * Math.cos(angle)).round, (outer * Math.sin(angle)).round)
  end)
end

# How far the polygon with its corners rounded to the grid falls inside its
# circle: the radius less the least distance from the centre to an edge.
def shortfall(polygon, radius)
  least = Float::INFINITY
  polygon.each_edge do |edge|
    length = Math.hypot(edge.dx, edge.dy)
    least = [least, (edge.p1.x * edge.p2.y - edge.p2.x * edge.p1.y).abs / length].min
  end
  radius - least
end

def tie_region(ties)
  region = RBA::Region.new
  ties.each { |tie| region.insert(tie.shape) }
  region.merged
end

# The straight reach, 256 sides: at most 0.002 um long at 20 um.
def reach(ties, radius)
  ties.empty? ? RBA::Region.new : tie_region(ties).minkowski_sum(round_polygon(radius, 256)).merged
end

# Reach inside a well: grown 0.5 um at a time by 16 sides, and clipped to the
# well after each step. ROW.TAP.a takes the part of the straight reach that
# this growth also covers, so in a convex well the reach is the straight one
# to within the growth's shortfall. Where the well bends, the growth is up to
# 2% long between the axes, and a step may cut a corner of the well by at
# most 0.15 um.
def strides(radius, stride)
  [stride] * (radius / stride) + [radius % stride].reject(&:zero?)
end

def reach_inside(ties, well, radius, stride)
  grown = tie_region(ties)
  strides(radius, stride).each { |step| grown = (grown.minkowski_sum(round_polygon(step, 16)) & well).merged }
  grown
end

# ROW CELLS
# A row cell is one whose own prBoundary is a row high. The block's top cell
# carries the die area on prBoundary and is neither judged nor counted.
Placed = Struct.new(:name, :box)
Piece = Struct.new(:polygon, :well, :trapezoids, :frame)

def find_row_cells(layout, top, row_height)
  placed = []
  turned = []
  other_heights = []
  row_cells = {}
  boundary_index = layout.find_layer(*BOUNDARY)
  return [placed, turned, other_heights, row_cells] unless boundary_index
  iterator = top.begin_shapes_rec(boundary_index)
  until iterator.at_end?
    cell = iterator.cell
    box = iterator.shape.bbox.transformed(iterator.trans)
    if iterator.shape.bbox.height != row_height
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
  [placed, turned, other_heights, row_cells]
end

# Square contacts grown in two steps: the first joins the contacts of a strip,
# so the second grows and merges far fewer polygons. Sizing a box twice
# gives the same square corners as sizing it once by the sum.
def grow(region, distance, step)
  return region.sized(distance) if distance <= step
  region.sized(step).sized(distance - step)
end

def mark(rdb, cell, category, to_um, region)
  rdb.create_items(cell.rdb_id, category.rdb_id, to_um, region) unless region.is_empty?
end

# JUDGE ONE LAYOUT
def judge(layout, top, input_path)
  dbu = layout.dbu
  to_dbu = lambda { |um| (um / dbu).round }
  row_height = to_dbu.call(LIMIT["row_height"])
  half_rail = to_dbu.call(LIMIT["rail_width"] / 2)

  # Merge each layer once; every operation would merge it again. Contacts
  # are taken as drawn, each one square.
  activ = flat(layout, top, ACTIV).merged
  gatpoly = flat(layout, top, GATPOLY).merged
  cont = flat(layout, top, CONT)
  cont.merged_semantics = false
  psd = flat(layout, top, PSD).merged
  nwell = flat(layout, top, NWELL).merged
  metal1 = flat(layout, top, METAL1).merged

  placed, turned, other_heights, row_cells = find_row_cells(layout, top, row_height)
  raise "rows.drc: #{input_path || top.name}: no row cell, no prBoundary #{LIMIT['row_height']} um high" if placed.empty? && turned.empty?

  rows = placed.group_by { |cell| [cell.box.bottom, cell.box.top] }
  rows.each_value { |cells| cells.sort_by! { |cell| [cell.box.left, cell.box.right] } }

  # Rows lie on a grid of the row height from the commonest bottom edge.
  origin = placed.map { |cell| cell.box.bottom % row_height }.tally.max_by { |residue, count| [count, -residue] }&.first
  on_grid, off_grid = placed.partition { |cell| (cell.box.bottom - origin) % row_height == 0 }
  grid_rows = on_grid.map { |cell| cell.box.bottom }.uniq.sort

  # REPORT
  rdb = RBA::ReportDatabase.new("pinch-check row deck")
  rdb.top_cell_name = top.name
  rdb.original_file = input_path.to_s
  rdb_top = rdb.create_cell(top.name)
  to_um = RBA::CplxTrans.new(dbu)
  category = {}
  RULES.each do |name, message|
    category[name] = rdb.create_category(name)
    category[name].description = message
  end
  not_judged = rdb.create_category("not judged")
  not_judged.description = "placed cells whose prBoundary is not one row high, not judged as row cells"
  other_heights.each do |cell|
    item = rdb.create_item(rdb_top.rdb_id, not_judged.rdb_id)
    item.add_value(RBA::DBox.new(cell.box.left * dbu, cell.box.bottom * dbu, cell.box.right * dbu, cell.box.top * dbu))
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

  # RAILS AND TIES
  # A rail line is VDD where NWell covers more than half of its band, so one
  # cell with NWell over its VSS rail does not turn the line. A tie works
  # within tie_extension of a Cont on its own Activ polygon, butted or not,
  # that lies in Metal1 of its rail.
  lines = {}
  placed.each do |cell|
    box = cell.box
    [box.bottom, box.top].each do |y|
      (lines[y] ||= []) << RBA::Box.new(box.left, y - half_rail, box.right, y + half_rail)
    end
  end
  line_ys = lines.keys.sort
  line_bands = line_ys.map do |y|
    band = RBA::Region.new
    lines[y].each { |box| band.insert(box) }
    band.merged
  end
  band_polygons = []
  band_line = []
  line_bands.each_with_index do |band, line|
    band.each do |polygon|
      band_polygons << polygon
      band_line << line
    end
  end
  covered = Hash.new(0)
  tagged(band_polygons).and(nwell, RBA::Region::NoPropertyConstraint).each do |piece|
    covered[band_line[piece.properties[0]]] += piece.area
  end
  rail_bands = RBA::Region.new
  vdd_bands = RBA::Region.new
  line_bands.each_with_index do |band, line|
    rail_bands.join_with(band)
    vdd_bands.join_with(band) if covered[line] * 2 > band.area
  end
  rail_bands.merge
  vss_bands = rail_bands - vdd_bands
  vdd_metal = metal1.overlapping(vdd_bands)
  vss_metal = metal1.overlapping(vss_bands)

  # A tie joins its Cont through Activ outside gates, not through a channel.
  activ_joined = (activ - gatpoly).merged
  extension = to_dbu.call(LIMIT["tie_extension"])
  nwell_ties = (activ & nwell - psd).merged
  substrate_ties = (activ & psd - nwell).merged
  tie_contacts = cont.interacting(activ_joined.interacting(nwell_ties + substrate_ties))
  working = lambda do |ties, rail_metal|
    contacts = tie_contacts.inside(rail_metal)
    tie_activ = activ_joined.interacting(ties).overlapping(contacts)
    ties.interacting(tie_activ) & grow(contacts & tie_activ, extension, to_dbu.call(0.5))
  end
  working_nwell_ties = working.call(nwell_ties, vdd_metal).merged
  working_substrate_ties = working.call(substrate_ties, vss_metal).merged
  p_activ = (activ & psd & nwell).merged
  n_activ = (activ - psd - nwell).merged

  # TAP REACH
  # Each P+ piece and each NWell tie is tagged with its NWell. A piece that
  # its ties reach wholly by the exact distance, with a margin for the reach
  # polygons' rounding, is clear; for ROW.TAP.a only ties in straight sight
  # inside the well count. Reach polygons are drawn only round the ties near
  # a piece that is not clear, and flag what they leave of it.
  stride = to_dbu.call(0.5)
  # Distances are found to a tenth of a nanometre or a quarter unit,
  # whichever is finer, so that figures hold to 0.001 um at any unit.
  tolerance = [0.25, 0.0001 / dbu].min
  wells = []
  nwell.each { |polygon| wells << polygon }
  well_region = tagged(wells)
  make_piece = lambda do |polygon, well|
    frame = polygon.bbox
    Piece.new(polygon, well, trapezoids(polygon), [frame.left, frame.bottom, frame.right, frame.top])
  end
  p_pieces = []
  by_tag(well_region.and(p_activ, RBA::Region::NoPropertyConstraint)).each do |well, polygons|
    polygons.each { |polygon| p_pieces << make_piece.call(polygon, well) }
  end
  well_ties = by_tag(well_region.and(working_nwell_ties, RBA::Region::NoPropertyConstraint))
  well_index = {}
  well_ties.each { |well, polygons| well_index[well] = tie_tree(ties_of(polygons)) }
  n_pieces = []
  n_activ.each { |polygon| n_pieces << make_piece.call(polygon, nil) }
  substrate_index = tie_tree(ties_of(working_substrate_ties.each.to_a))

  # Each trapezoid keeps the ties that can be nearest to it.
  p_pieces.each do |piece|
    index = well_index[piece.well]
    piece.trapezoids.map! { |trapezoid, frame| [trapezoid, frame, index ? candidates(index, frame) : []] }
  end
  n_pieces.each do |piece|
    piece.trapezoids.map! { |trapezoid, frame| [trapezoid, frame, candidates(substrate_index, frame)] }
  end

  tapless = p_pieces.map(&:well).uniq.reject { |well| well_index.key?(well) }
  tapless_region = RBA::Region.new
  tapless.each { |well| tapless_region.insert(wells[well]) }
  mark(rdb, rdb_top, category["ROW.TAP.c"], to_um, tapless_region)

  # Clear pieces by the exact distance first, held inside the reach by how
  # far the rounded reach polygons fall short of their circles: the
  # straight one, and for ROW.TAP.a the sum over the steps of the growth.
  reach_nwell = to_dbu.call(LIMIT["tap_reach_nwell"])
  reach_substrate = to_dbu.call(LIMIT["tap_reach_substrate"])
  straight_short = lambda { |radius| radius > 0 ? shortfall(round_polygon(radius, 256), radius) : 0.0 }
  grown_short = strides(reach_nwell, stride).sum { |step| shortfall(round_polygon(step, 16), step) }
  clear_nwell = reach_nwell - [straight_short.call(reach_nwell), grown_short].max - 2 * tolerance
  clear_substrate = reach_substrate - straight_short.call(reach_substrate) - 2 * tolerance
  unclear = lambda do |piece, limit, visible|
    piece.trapezoids.any? do |trapezoid, frame, boxes|
      boxes = boxes.select { |tie| visible.call(frame, tie) } if visible
      farthest(trapezoid, frame, boxes, limit, tolerance, true) > limit
    end
  end

  # A tie and a piece see each other straight when the box round both lies
  # inside their well; the growth through the well then covers the straight
  # reach between them. Boxes are tested in one operation for each layout.
  joint_boxes = {}
  p_pieces.each do |piece|
    next unless well_index.key?(piece.well)
    piece.trapezoids.each do |_, frame, boxes|
      boxes.each { |tie| joint_boxes[joint_box(frame, tie.box)] = false }
    end
  end
  joint = RBA::Region.new
  joint.merged_semantics = false
  joint_boxes.each_key { |box| joint.insert(RBA::Box.new(*box)) }
  joint.inside(nwell).each do |polygon|
    frame = polygon.bbox
    joint_boxes[[frame.left, frame.bottom, frame.right, frame.top]] = true
  end
  visible = lambda do |frame, tie|
    box = joint_box(frame, tie.box)
    next joint_boxes[box] if joint_boxes.key?(box)
    joint_boxes[box] = !RBA::Region.new(RBA::Box.new(*box)).inside(nwell).is_empty?
  end

  flagged_nwell = RBA::Region.new
  unclear_nwell = p_pieces.select do |piece|
    well_index.key?(piece.well) &&
      unclear.call(piece, clear_nwell, visible)
  end
  # The growth runs through the whole well from all its ties, as a growth
  # clipped to a window would cut holes of the well open.
  unclear_nwell.group_by(&:well).each do |well, pieces|
    region = RBA::Region.new
    pieces.each { |piece| region.insert(piece.polygon) }
    frame = region.bbox
    window = [frame.left, frame.bottom, frame.right, frame.top]
    ties = ties_near(well_index[well], window, Float::INFINITY)
    straight = reach(ties_near(well_index[well], window, (reach_nwell / Math.cos(Math::PI / 256)).ceil + 2), reach_nwell)
    flagged_nwell.join_with(region - (straight & reach_inside(ties, RBA::Region.new(wells[well]), reach_nwell, stride)))
  end
  mark(rdb, rdb_top, category["ROW.TAP.a"], to_um, flagged_nwell.merged)

  flagged_substrate = RBA::Region.new
  n_pieces.each do |piece|
    next unless unclear.call(piece, clear_substrate, nil)
    ties = ties_near(substrate_index, piece.frame, (reach_substrate / Math.cos(Math::PI / 256)).ceil + 2)
    flagged_substrate.join_with(ties.empty? ? RBA::Region.new(piece.polygon) : RBA::Region.new(piece.polygon) - reach(ties, reach_substrate))
  end
  mark(rdb, rdb_top, category["ROW.TAP.b"], to_um, flagged_substrate.merged)

  # WORST DISTANCE IN EACH ROW
  # Each row takes the parts of the pieces inside its band. Pieces are
  # searched in the order of their bound, and stop once no bound can beat the
  # worst found.
  p_by_slot = {}
  p_pieces.each_with_index do |piece, index|
    slots(piece.frame[1], piece.frame[3], row_height).each { |slot| (p_by_slot[slot] ||= []) << index }
  end
  n_by_slot = {}
  n_pieces.each_with_index do |piece, index|
    slots(piece.frame[1], piece.frame[3], row_height).each { |slot| (n_by_slot[slot] ||= []) << index }
  end
  tapless_wells = tapless.to_h { |well| [well, true] }
  ways = {}
  substrate_tieless = substrate_index.nil?
  rows.keys.sort.each do |bottom, top_edge|
    cells = rows[[bottom, top_edge]]
    frame = RBA::Box.new(cells.map { |cell| cell.box.left }.min, bottom, cells.map { |cell| cell.box.right }.max, top_edge)
    frame_um = RBA::DBox.new(frame.left * dbu, bottom * dbu, frame.right * dbu, top_edge * dbu)
    [["ROW.TAP.a", p_pieces, p_by_slot], ["ROW.TAP.b", n_pieces, n_by_slot]].each do |name, pieces, by_slot|
      indexes = slots(bottom, top_edge, row_height).flat_map { |slot| by_slot[slot] || [] }.uniq
      parts = []
      indexes.each do |index|
        piece = pieces[index]
        l, b, r, t = piece.frame
        next unless b < top_edge && t > bottom && l < frame.right && r > frame.left
        if b >= bottom && t <= top_edge && l >= frame.left && r <= frame.right
          parts << [piece, piece.trapezoids]
        else
          list = []
          index = name == "ROW.TAP.a" ? well_index[piece.well] : substrate_index
          (RBA::Region.new(piece.polygon) & RBA::Region.new(frame)).merged.each do |polygon|
            list += trapezoids(polygon).map { |trapezoid, part_frame| [trapezoid, part_frame, index ? candidates(index, part_frame) : []] }
          end
          parts << [piece, list] unless list.empty?
        end
      end
      next if parts.empty?
      item = rdb.create_item(rdb_top.rdb_id, figure[name].rdb_id)
      item.add_value(frame_um)
      tieless = name == "ROW.TAP.a" ? parts.any? { |piece, _| tapless_wells[piece.well] } : substrate_tieless
      if tieless
        item.add_value("no working tie")
        next
      end
      # ROW.TAP.a measures through the well where a nearest tie may lie out
      # of straight sight: the way through lies between the straight
      # distance to any tie and to the ties in sight.
      searches = []
      worst = 0.0
      parts.each do |piece, list|
        list.each do |trapezoid, part_frame, boxes|
          sighted = name == "ROW.TAP.a" ? boxes.select { |tie| visible.call(part_frame, tie) } : boxes
          if sighted.size == boxes.size
            searches << [cell_bound(part_frame, boxes), trapezoid, part_frame, boxes]
            next
          end
          straight = farthest(trapezoid, part_frame, boxes, 0.0, tolerance)
          in_sight = farthest(trapezoid, part_frame, sighted, 0.0, tolerance)
          way = in_sight <= straight + tolerance ? straight :
            farthest_in_well(trapezoid, part_frame, wells[piece.well], well_index[piece.well], 2 * straight + row_height, tolerance, ways)
          worst = [worst, way].max
        end
      end
      searches.sort_by { |bound, *| -bound }.each do |bound, trapezoid, part_frame, boxes|
        break if bound <= worst + tolerance
        worst = farthest(trapezoid, part_frame, boxes, worst, tolerance)
      end
      item.add_value((worst * dbu).round(3))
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
  abutment_x.each_value(&:sort!)
  near_abutment = RBA::Region.new
  far_from_abutment = RBA::Region.new
  window = to_dbu.call(LIMIT["rail_width"])
  (rail_bands - metal1).merged.each do |piece|
    frame = piece.bbox
    centre = frame.center.y
    after = line_ys.bsearch_index { |y| y >= centre } || line_ys.size - 1
    line = [after - 1, after].select { |k| k >= 0 }.map { |k| line_ys[k] }.min_by { |y| (centre - y).abs }
    xs = abutment_x[line]
    first = xs.bsearch_index { |x| x >= frame.right - window } || xs.size
    if first < xs.size && frame.left >= xs[first] - window && frame.right <= xs[first] + window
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
  # the gaps they leave. Boundaries are kept by the grid rows they span.
  boxes = (placed + turned + other_heights).map(&:box)
  grid_origin = origin || 0
  by_row = Hash.new { |hash, key| hash[key] = [] }
  boxes.each_with_index do |box, index|
    slots(box.bottom, box.top, row_height, grid_origin).each { |slot| by_row[slot] << index } if box.height > 0
  end
  gaps = RBA::Region.new
  gap_limit = to_dbu.call(LIMIT["abut_gap"])
  grid_rows.each do |bottom|
    inside = by_row[(bottom - grid_origin).div(row_height)].map { |index| boxes[index] }
    inside.select! { |box| box.top > bottom && box.bottom < bottom + row_height }
    extent = RBA::Box.new(inside.map(&:left).min, bottom, inside.map(&:right).max, bottom + row_height)
    covered = RBA::Region.new
    inside.each { |box| covered.insert(box) }
    (RBA::Region.new(extent) - covered).merged.each do |piece|
      gaps.insert(piece) if piece.bbox.width > gap_limit || piece.bbox.height < row_height
    end
  end
  (turned + off_grid).each { |cell| gaps.insert(cell.box) }
  mark(rdb, rdb_top, category["ROW.ABUT.a"], to_um, gaps.merged)

  overlaps = RBA::Region.new
  overlap_limit = to_dbu.call(LIMIT["abut_overlap"])
  seen = {}
  by_row.each_value do |indexes|
    active = []
    indexes.sort_by { |index| [boxes[index].left, boxes[index].bottom, index] }.each do |index|
      box = boxes[index]
      active.select! { |other| boxes[other].right > box.left }
      active.each do |other|
        pair = [other, index].minmax
        next if seen.key?(pair)
        seen[pair] = true
        common = boxes[other] & box
        next if common.empty? || common.height <= 0 || common.width <= overlap_limit
        overlaps.insert(common)
      end
      active << index
    end
  end
  overlaps.merged_semantics = false
  mark(rdb, rdb_top, category["ROW.ABUT.b"], to_um, overlaps)

  # FILL AND DECAP ABUTMENT
  # Take each fill or decap cell with a sliver of each neighbour it abuts, and
  # flag NWell or pSD that does not run straight across the whole window.
  if LEF_PATHS.empty? && SPACER_NAMES.empty?
    rdb.create_category(not_run, "ROW.ABUT.c").description = "no cell roles: no LEF and no role list names the fill and decap cells"
  else
    frames = []
    rows.each_value do |cells|
      cells.each_with_index do |cell, index|
        next unless SPACERS.include?(cell.name)
        box = cell.box
        left = index > 0 && cells[index - 1].box.right == box.left ? 1 : 0
        right = index + 1 < cells.size && cells[index + 1].box.left == box.right ? 1 : 0
        frames << RBA::Box.new(box.left - left, box.bottom, box.right + right, box.top)
      end
    end
    breaks = RBA::Region.new
    unless frames.empty?
      windows = tagged(frames.map { |frame| RBA::Polygon.new(frame) })
      [nwell, psd.merged].each do |layer|
        inside_of = by_tag(windows.and(layer, RBA::Region::NoPropertyConstraint))
        frames.each_with_index do |frame, index|
          polygons = inside_of[index] || []
          # A layer drawn in boxes across the whole window has no break.
          next if polygons.all? { |polygon| polygon.is_box? && polygon.bbox.left == frame.left && polygon.bbox.right == frame.right }
          inside = RBA::Region.new
          polygons.each { |polygon| inside.insert(polygon) }
          inside.merge
          across = RBA::Region.new
          inside.decompose_trapezoids_to_region.each do |piece|
            across.insert(RBA::Box.new(frame.left, piece.bbox.bottom, frame.right, piece.bbox.top))
          end
          breaks.join_with(across - inside)
        end
      end
    end
    mark(rdb, rdb_top, category["ROW.ABUT.c"], to_um, breaks.merged)
  end

  # PINS
  # Judged once per row cell with its own sub-cells, in the cell's coordinates.
  # The GDS and the LEF each give one item for a pin on another layer than
  # Metal1.
  texts = lambda do |cell, index|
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
      labels = (pin_index ? texts.call(cell, pin_index) : []) + (text_index ? texts.call(cell, text_index) : [])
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
        unpaired.insert(RBA::Box.new(point, point).enlarged(to_dbu.call(0.05), to_dbu.call(0.05)))
      end
    end
    macro = MACROS[name]
    if macro
      macro.pins.each do |pin|
        next if %w(POWER GROUND).include?(pin.use.delete_suffix(";"))
        next if (pin.layers - [PIN_LAYERS[ROW_PIN_LAYER]]).empty?
        frame = RBA::Box.new
        pin.rects.each do |layer, x1, y1, x2, y2|
          frame += RBA::Box.new(to_dbu.call(x1), to_dbu.call(y1), to_dbu.call(x2), to_dbu.call(y2)) unless layer == PIN_LAYERS[ROW_PIN_LAYER]
        end
        wrong_layer.insert(frame.empty? ? RBA::Box.new(0, 0, 1, 1) : frame)
      end
    end
    wrong_layer.merged_semantics = false
    cell_marks.call("ROW.PIN.a", wrong_layer)
    unpaired.merged_semantics = false
    cell_marks.call("ROW.PIN.b", unpaired)
  end
  rdb
end

# RUN
gui = RBA::Application.instance && RBA::Application.instance.main_window
batch_path = variable("batch")
if batch_path
  raise "rows.drc: pass batch or input, not both" if variable("input") || variable("report")
  raise "rows.drc: #{batch_path}: no such batch file" unless File.file?(batch_path)
  jobs = []
  File.foreach(batch_path).with_index(1) do |line, number|
    next if line.strip.empty?
    fields = line.chomp.split("\t", -1)
    unless fields.size.between?(2, 3) && !fields[0].strip.empty? && !fields[1].strip.empty?
      raise "rows.drc: #{batch_path}:#{number}: needs input, report and an optional top cell, separated by tabs"
    end
    top_name = fields[2].to_s.strip
    jobs << [fields[0], fields[1], top_name.empty? ? nil : top_name]
  end
  raise "rows.drc: #{batch_path}: no layout" if jobs.empty?
  failed = 0
  jobs.each do |input_path, report_path, top_name|
    begin
      layout, top = read_layout(input_path, top_name)
      judge(layout, top, input_path).save(report_path)
    rescue => error
      message = error.message.lines.first.to_s.strip
      message = "rows.drc: #{input_path}: #{message}" unless message.include?(input_path)
      $stderr.puts "ERROR: #{message}"
      failed += 1
    end
  end
  raise "rows.drc: #{failed} of #{jobs.size} layouts failed" if failed > 0
else
  input_path = variable("input")
  report_path = variable("report")
  if input_path
    layout, top = read_layout(input_path, variable("topcell"))
  elsif gui && RBA::CellView.active.is_valid?
    layout = RBA::CellView.active.layout
    top = RBA::CellView.active.cell
  else
    raise "rows.drc: input is not set (pass -rd input=FILE)"
  end
  raise "rows.drc: report is not set (pass -rd report=FILE.lyrdb)" unless report_path || gui
  rdb = judge(layout, top, input_path)
  rdb.save(report_path) if report_path
  if gui
    view = RBA::LayoutView.current
    view.show_rdb(view.add_rdb(rdb), view.active_cellview_index) if view
  end
end
