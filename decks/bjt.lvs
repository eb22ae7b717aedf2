# Every npn of a layout, found by its recognition layers whatever its size.
#
#   klayout -b -r decks/bjt.lvs -rd input=LAYOUT.gds -rd report=BJT.lyrdb [-rd topcell=NAME]
#
# With -rd batch=LIST in place of input, report and topcell, the deck judges
# every layout that LIST names, one a line: input and report separated by a
# tab. A layout that fails is named on standard error, the others are still
# judged, and the deck then stops with an error.
#
# Without topcell the deck judges every top cell of the layout, each flat. It
# reports each device's model, place, emitter count and each emitter's short
# side (we), long side (le) and orientation, and judges no size: pinch-check
# bjt holds the figures against the allowed table. In the GUI the deck judges
# the cell in the current view when input is not set, and shows its markers.

# KIT LAYERS
ACTIV = [1, 0]
ACTIV_MASK = [1, 20]
GATPOLY = [5, 0]
NSD_BLOCK = [7, 21]
PSD = [14, 0]
TRANS = [26, 0]
NWELL = [31, 0]
EMWIND = [33, 0]
EMWIHV = [156, 0]

CATEGORIES = {
  "cells" => "top cells judged, with the number of npn devices in each",
  "devices" => "npn device: TRANS in PWell inside a ring of Activ AND pSD, holding emitter windows " \
               "(BJT Devices, sections 4.3.1 to 4.3.3, as the kit's LVS derives them)",
  "stray emitters" => "EmWind or EmWiHV outside every npn device region; the kit's LVS extracts no device there"
}

def variable(name)
  value = eval("$#{name}")
  value.nil? || value.to_s.strip.empty? ? nil : value.to_s.strip
end

# LAYOUT
def read_layout(input_path)
  raise "bjt.lvs: #{input_path}: no such file" unless File.file?(input_path)
  layout = RBA::Layout.new
  begin
    layout.read(input_path)
  rescue => error
    raise "bjt.lvs: #{input_path}: not a readable layout (#{error.message.lines.first.to_s.strip})"
  end
  layout
end

def top_cells(layout, input_path, top_name)
  return layout.top_cells unless top_name
  top = layout.cell(top_name)
  raise "bjt.lvs: #{input_path}: no cell #{top_name}" unless top
  [top]
end

def flat(layout, top, pair)
  index = layout.find_layer(pair[0], pair[1])
  index ? RBA::Region.new(top.begin_shapes_rec(index)) : RBA::Region.new
end

# RECOGNITION
# Emitter windows of each model, and those that fit no model.
def emitters(layout, top, emwind, emwihv)
  activ = flat(layout, top, ACTIV)
  mask = flat(layout, top, ACTIV_MASK)
  block = flat(layout, top, NSD_BLOCK)
  models = {
    "npn13G2" => emwind & mask & block,
    "npn13G2l" => ((emwind & activ) - mask) - block,
    "npn13G2v" => emwihv & activ
  }
  known = RBA::Region.new
  models.each_value { |region| known += region }
  models["unclassified"] = (emwind + emwihv) - known
  models.transform_values(&:merged)
end

# Device regions: TRANS in PWell inside a ring of Activ AND pSD, as the kit's npn_mk.
def device_regions(layout, top)
  pwell = RBA::Region.new(top.bbox) - flat(layout, top, NWELL)
  ring = ((flat(layout, top, ACTIV) & flat(layout, top, PSD)) & pwell) - flat(layout, top, GATPOLY)
  (flat(layout, top, TRANS) & pwell & ring.merged.holes).merged
end

Emitter = Struct.new(:model, :box)

def to_um(box, dbu)
  RBA::DBox.new(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
end

def figure(value)
  format("%.3f", value)
end

# REPORT
def judge_cell(layout, top, rdb, category)
  dbu = layout.dbu
  rdb_cell = rdb.create_cell(top.name)
  emwind = flat(layout, top, EMWIND)
  emwihv = flat(layout, top, EMWIHV)
  devices = 0
  # Skip the derivations where no emitter window is drawn; a large memory macro costs minutes flat.
  unless emwind.is_empty? && emwihv.is_empty?
    windows = emitters(layout, top, emwind, emwihv)
    regions = device_regions(layout, top)
    regions.each do |polygon|
      inside = RBA::Region.new(polygon)
      found = []
      windows.each do |model, region|
        region.interacting(inside).each { |piece| found << Emitter.new(model, piece.bbox) }
      end
      next if found.empty?
      devices += 1
      found.sort_by! { |emitter| [emitter.box.left, emitter.box.bottom] }
      models = found.map(&:model).uniq
      model = models.size == 1 ? models[0] : "mixed"
      item = rdb.create_item(rdb_cell.rdb_id, category["devices"].rdb_id)
      item.add_value(to_um(polygon.bbox, dbu))
      item.add_value("model #{model}")
      item.add_value("emitters #{found.size}")
      lines = []
      found.each do |emitter|
        width = emitter.box.width * dbu
        height = emitter.box.height * dbu
        orientation = height >= width ? "vertical" : "horizontal"
        text = "we #{figure([width, height].min)} le #{figure([width, height].max)} #{orientation} #{emitter.model}"
        item.add_value(to_um(emitter.box, dbu))
        item.add_value(text)
        lines << text
      end
      item.comment = "#{model}, #{found.size} emitters: #{lines.join('; ')}"
    end
    stray = RBA::Region.new
    windows.each_value { |region| stray += region.not_interacting(regions) }
    stray.merged.each do |piece|
      item = rdb.create_item(rdb_cell.rdb_id, category["stray emitters"].rdb_id)
      item.add_value(to_um(piece.bbox, dbu))
    end
  end
  item = rdb.create_item(rdb_cell.rdb_id, category["cells"].rdb_id)
  item.add_value(to_um(top.bbox, dbu))
  item.add_value("devices #{devices}")
end

def judge(layout, tops, input_path)
  rdb = RBA::ReportDatabase.new("pinch-check bipolar deck")
  rdb.original_file = input_path.to_s
  category = {}
  CATEGORIES.each do |name, description|
    category[name] = rdb.create_category(name)
    category[name].description = description
  end
  tops.each { |top| judge_cell(layout, top, rdb, category) }
  rdb
end

# RUN
gui = RBA::Application.instance && RBA::Application.instance.main_window
batch_path = variable("batch")
input_path = variable("input")
report_path = variable("report")
if batch_path
  raise "bjt.lvs: pass batch or input, not both" if input_path || report_path || variable("topcell")
  raise "bjt.lvs: #{batch_path}: no such batch file" unless File.file?(batch_path)
  jobs = []
  File.foreach(batch_path).with_index(1) do |line, number|
    next if line.strip.empty?
    fields = line.chomp.split("\t", -1)
    unless fields.size == 2 && fields.none? { |field| field.strip.empty? }
      raise "bjt.lvs: #{batch_path}:#{number}: needs input and report, separated by a tab"
    end
    jobs << fields
  end
  raise "bjt.lvs: #{batch_path}: no layout" if jobs.empty?
  failed = 0
  jobs.each do |path, report|
    begin
      layout = read_layout(path)
      tops = top_cells(layout, path, nil)
      raise "bjt.lvs: #{path}: no top cell" if tops.empty?
      judge(layout, tops, path).save(report)
    rescue => error
      message = error.message.lines.first.to_s.strip
      message = "bjt.lvs: #{path}: #{message}" unless message.include?(path)
      $stderr.puts "ERROR: #{message}"
      failed += 1
    end
  end
  raise "bjt.lvs: #{failed} of #{jobs.size} layouts failed" if failed > 0
elsif input_path
  layout = read_layout(input_path)
  tops = top_cells(layout, input_path, variable("topcell"))
elsif gui && RBA::CellView.active.is_valid?
  layout = RBA::CellView.active.layout
  tops = [RBA::CellView.active.cell]
else
  raise "bjt.lvs: input is not set (pass -rd input=FILE)"
end
unless batch_path
  raise "bjt.lvs: report is not set (pass -rd report=FILE.lyrdb)" unless report_path || gui
  raise "bjt.lvs: #{input_path}: no top cell" if tops.empty?
  rdb = judge(layout, tops, input_path)
  rdb.save(report_path) if report_path
  if gui
    view = RBA::LayoutView.current
    view.show_rdb(view.add_rdb(rdb), view.active_cellview_index) if view
  end
end
