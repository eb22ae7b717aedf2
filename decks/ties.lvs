# Gate-to-rail, tie-cell and antenna-diode connection of a cell, a row or a block.
#
#   klayout -b -r decks/ties.lvs -rd input=ROW.gds -rd report=ROW.lyrdb \
#     -rd diode_area_min=0.16 [-rd routed=1] [-rd topcell=NAME] \
#     [-rd netlist=ROW.cir] [-rd lef=A.lef,B.lef] \
#     [-rd tie_high=CELL,CELL] [-rd tie_low=CELL,CELL] [-rd antenna=CELL,CELL]
#
# The limit is in um2 and has no default here. TIE.b, TIE.c and ANT.a judge
# wiring and run only with routed=1; elsewhere they are reported as not run.
# Tie and antenna cells are those of LEF CLASS CORE TIEHIGH, TIELOW and
# ANTENNACELL and those named in tie_high, tie_low and antenna.
#
# With -rd batch=LIST in place of input, report, topcell and netlist, the deck
# judges every layout that LIST names, one a line: input, report, and an
# optional top cell and netlist, separated by tabs. A layout that fails is
# named on standard error, the others are still judged, and the deck then
# stops with an error. In the GUI the deck judges the layout in the current
# view when input is not set, and shows its markers.

# LIMITS
def variable(name)
  value = eval("$#{name}")
  value.nil? || value.to_s.strip.empty? ? nil : value.to_s.strip
end

def list_variable(name)
  (variable(name) || "").split(",").map(&:strip).reject(&:empty?)
end

text = variable("diode_area_min")
raise "ties.lvs: limit diode_area_min is not set (pass -rd diode_area_min=VALUE in um2)" unless text
DIODE_AREA_MIN = (Float(text) rescue raise("ties.lvs: limit diode_area_min is not a number: #{text}"))
raise "ties.lvs: limit diode_area_min is negative: #{text}" if DIODE_AREA_MIN < 0
routed_text = variable("routed") || "0"
raise "ties.lvs: routed must be 0 or 1, not #{routed_text}" unless %w(0 1).include?(routed_text)
ROUTED = routed_text == "1"

# MESSAGES
SUPPLIES = %w(VDD VSS)
GROUND = "VSS"
RULES = [
  ["TIE.a", "MOS gate on a supply net (#{SUPPLIES.join(' or ')}) whose source and drain are on different nets"],
  ["TIE.b", "tie cell output that reaches a MOS source or drain outside the tie cell, or a supply net"],
  ["TIE.c", "tie cell output that reaches no MOS gate outside the tie cell"],
  ["ANT.a", "dantenna whose cathode net reaches no MOS gate"],
  ["ANT.b", "dantenna whose anode is not the substrate at #{GROUND}"],
  ["ANT.c", "dantenna smaller than #{DIODE_AREA_MIN} um2 (SG13G2 Layout Rules, section 7.1, Ant.g)"]
]
WIRING_RULES = %w(TIE.b TIE.c ANT.a)
NOT_JUDGED = [
  ["pin", "tie output or dantenna cathode that leaves the layout through a top-level pin, judged no further"],
  ["tie output", "tie cell with no label other than #{SUPPLIES.join(' and ')}, so its output is not known"],
  ["antenna cell", "antenna cell holding no dantenna that the deck recognises"],
  ["tie role", "cell whose LEF gives output pins and no input pin, with no tie role"]
]

# CELL ROLES
Macro = Struct.new(:cell_class, :outputs, :inputs)
def read_lef(path)
  raise "ties.lvs: #{path}: no such LEF file" unless File.file?(path)
  macros = {}
  macro = nil
  macro_name = nil
  pin = nil
  properties = false
  File.foreach(path).with_index(1) do |line, number|
    words = line.sub(/#.*/, "").split.map { |word| word.delete_suffix(";") }.reject(&:empty?)
    next if words.empty?
    # Property definitions name object types such as MACRO.
    if words[0] == "PROPERTYDEFINITIONS" || properties
      properties = words[0, 2] != %w(END PROPERTYDEFINITIONS)
      next
    end
    case words[0]
    when "MACRO"
      raise "ties.lvs: #{path}:#{number}: MACRO #{words[1]} inside MACRO #{macro_name}" if macro
      macro = Macro.new("", [], [])
      macro_name = words[1]
      macros[words[1]] = macro
    when "CLASS"
      macro.cell_class = words[1..].join(" ") if macro && pin.nil?
    when "PIN"
      raise "ties.lvs: #{path}:#{number}: PIN #{words[1]} inside PIN #{pin[:name]}" if pin
      pin = { name: words[1], direction: "INPUT", use: "SIGNAL" } if macro
    when "DIRECTION"
      pin[:direction] = words[1] if pin
    when "USE"
      pin[:use] = words[1] if pin
    when "END"
      if pin && words[1] && words[1] != pin[:name]
        raise "ties.lvs: #{path}:#{number}: END #{words[1]} inside PIN #{pin[:name]}"
      end
      if pin && words[1] == pin[:name]
        if %w(SIGNAL CLOCK ANALOG).include?(pin[:use])
          (pin[:direction] == "OUTPUT" ? macro.outputs : macro.inputs) << pin[:name]
        end
        pin = nil
      elsif macro && macros.key?(words[1]) && macros[words[1]].equal?(macro)
        macro = nil
      end
    end
  end
  raise "ties.lvs: #{path}: MACRO #{macro_name} has no END" if macro
  macros
end

MACROS = {}
list_variable("lef").each { |path| MACROS.merge!(read_lef(path)) }
def classed(cell_class)
  MACROS.select { |_, macro| macro.cell_class == cell_class }.keys
end
TIE_CELLS = {}
(classed("CORE TIEHIGH") + list_variable("tie_high")).each { |name| TIE_CELLS[name] = "tie-hi" }
(classed("CORE TIELOW") + list_variable("tie_low")).each { |name| TIE_CELLS[name] = "tie-lo" }
ANTENNA_CELLS = (classed("CORE ANTENNACELL") + list_variable("antenna")).uniq
# An outputs-only cell that is neither role is a tie the deck would not see.
TIE_LIKE = MACROS.select { |name, macro| !macro.outputs.empty? && macro.inputs.empty? && !TIE_CELLS.key?(name) }.keys

NOT_RUN_REASONS = {}
unless ROUTED
  reason = "the layout is not given as routed (routed=1); an unwired tie or antenna cell in a cell or an abutted row is no fault"
  WIRING_RULES.each { |rule| NOT_RUN_REASONS[rule] = reason }
end
if TIE_CELLS.empty?
  reason = "no tie cell is known: no LEF CLASS CORE TIEHIGH or TIELOW and no tie_high or tie_low role"
  %w(TIE.b TIE.c).each { |rule| NOT_RUN_REASONS[rule] ||= reason }
end
if ANTENNA_CELLS.empty?
  NOT_RUN_REASONS["ANT.a"] ||= "no antenna cell is known: no LEF CLASS CORE ANTENNACELL and no antenna role"
end

# METAL STACK AND DEVICE CLASSES
# Metal and via numbers from the kit's layer table, bottom up.
METAL_NUMBERS = [8, 10, 30, 50, 67, 126, 134]
VIA_NUMBERS = [19, 29, 49, 66, 125, 133]
MOS_CLASSES = %w(sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos)
DANTENNA_CLASSES = %w(dantenna dantenna_in_nwell)

# FLAT NETS
# The netlist stays hierarchical. Each circuit occurrence gets its nets
# numbered, and nets joined through subcircuit pins are merged, so that every
# flat net knows all its names and every device occurrence its cell path.
Occurrence = Struct.new(:device, :trans, :terminals, :role, :cell)
RoleOccurrence = Struct.new(:role, :name, :box, :outputs, :devices)

class FlatNets
  attr_reader :names, :top_names, :devices, :roles

  def initialize
    @parent = []
    @names = []
    @top_names = []
    @devices = []
    @roles = []
  end

  def add
    @parent << @parent.size
    @names << []
    @top_names << []
    @parent.size - 1
  end

  def find(id)
    root = id
    root = @parent[root] while @parent[root] != root
    while @parent[id] != root
      @parent[id], id = root, @parent[id]
    end
    root
  end

  def join(a, b)
    a, b = find(a), find(b)
    @parent[b] = a if a != b
  end

  # Names joined by KLayout with commas where one net has several labels.
  def name(id, text, top)
    parts = text.split(",").map(&:strip).reject(&:empty?)
    @names[id].concat(parts)
    @top_names[id].concat(parts) if top
  end

  def names_of(id)
    @merged_names ||= merge(@names)
    @merged_names[find(id)] || []
  end

  def top_names_of(id)
    @merged_top ||= merge(@top_names)
    @merged_top[find(id)] || []
  end

  def merge(lists)
    merged = {}
    lists.each_with_index { |list, id| (merged[find(id)] ||= []).concat(list) unless list.empty? }
    merged.each_value(&:uniq!)
    merged
  end
end

def base_name(circuit)
  circuit.name.sub(/\$\d+\z/, "")
end

# Number the nets of one circuit occurrence and of everything below it;
# return the flat net of each of its nets, by cluster id.
def expand(flat, layout, circuit, trans, pin_nets, role, top)
  ids = {}
  circuit.each_net do |net|
    id = flat.add
    ids[net.cluster_id] = id
    flat.name(id, net.name, top) unless net.name.to_s.empty?
    net.each_pin { |reference| flat.join(pin_nets[reference.pin_id], id) if pin_nets[reference.pin_id] }
  end
  net_id = lambda { |net| net ? ids[net.cluster_id] : nil }
  circuit.each_device do |device|
    terminals = {}
    device.device_class.terminal_definitions.each { |terminal| terminals[terminal.name] = net_id.call(device.net_for_terminal(terminal.id)) }
    occurrence = Occurrence.new(device, trans, terminals, role, base_name(circuit))
    flat.devices << occurrence
    role.devices << occurrence if role
  end
  circuit.each_subcircuit do |subcircuit|
    child = subcircuit.circuit_ref
    child_pins = {}
    child.each_pin { |pin| child_pins[pin.id] = net_id.call(subcircuit.net_for_pin(pin.id)) }
    occur(flat, layout, child, trans * subcircuit.trans, child_pins, role)
  end
  ids
end

# One occurrence of a circuit, the top or one below it, as a role cell where
# its name is one.
def occur(flat, layout, circuit, trans, pin_nets, role, top = false)
  name = base_name(circuit)
  kind = TIE_CELLS[name] || (ANTENNA_CELLS.include?(name) ? "antenna" : nil) || (TIE_LIKE.include?(name) ? "tie like" : nil)
  if kind
    role = RoleOccurrence.new(kind, name, trans * layout.cell(circuit.cell_index).dbbox, [], [])
    flat.roles << role
  end
  ids = expand(flat, layout, circuit, trans, pin_nets, role, top)
  return unless kind
  # A role cell's outputs are the nets of its LEF's output pins, or else its
  # own labelled nets other than the supplies.
  macro = MACROS[name]
  wanted = macro && !macro.outputs.empty? ? macro.outputs : nil
  circuit.each_net do |net|
    names = net.name.to_s.split(",").map(&:strip) - SUPPLIES - [""]
    role.outputs << ids[net.cluster_id] unless (wanted ? names & wanted : names).empty?
  end
end

# KLayout leaves out every subcircuit of a circuit without pins, so each
# occurrence of such a circuit is found in the layout and numbered apart.
def expand_pinless(flat, l2n, top_circuit)
  layout = l2n.internal_layout
  to_um = RBA::CplxTrans.new(layout.dbu)
  l2n.netlist.each_circuit do |circuit|
    next if circuit.equal?(top_circuit) || circuit.cell_index == top_circuit.cell_index || circuit.each_ref.first
    next unless circuit.each_pin.first.nil?
    instances = RBA::RecursiveInstanceIterator.new(layout, l2n.internal_top_cell)
    instances.targets = [circuit.cell_index]
    until instances.at_end?
      element = instances.current_inst_element
      trans = to_um * instances.trans * element.specific_cplx_trans * to_um.inverted
      occur(flat, layout, circuit, trans, {}, nil)
      instances.next
    end
  end
end

# EXTRACTION
# Each layout gets an LVS engine of its own, since one engine extracts once.
# The caller holds the engine while it reads the netlist, because the
# extracted layout goes with the engine.
def extract(input_path, top_name)
  engine = LVS::LVSEngine.new
  engine.instance_eval do
    if input_path
      raise "ties.lvs: #{input_path}: no such file" unless File.file?(input_path)
      begin
        top_name ? source(input_path, top_name) : source(input_path)
      rescue => error
        raise "ties.lvs: #{input_path}: not a readable layout (#{error.message.lines.first.to_s.strip})"
      end
    end
    deep

    # KIT LAYERS
    # Numbers from the kit's layer table. Metals take their fill (datatype 22),
    # labels their pin (2) and text (25) purposes.
    activ = input(1, 0)
    gatpoly = input(5, 0)
    cont = input(6, 0)
    nsd_block = input(7, 21)
    psd = input(14, 0)
    salblock = input(28, 0)
    nwell = input(31, 0)
    thick_oxide = input(44, 0)
    diode_marker = input(99, 31)
    metals = METAL_NUMBERS.map { |number| input(number, 0) + input(number, 22) }
    vias = VIA_NUMBERS.map { |number| input(number, 0) }
    metal_labels = METAL_NUMBERS.map { |number| labels(number, 25) + labels(number, 2) }

    # DERIVATIONS
    # Activ under nSD.block is neither N+ nor P+.
    pactiv = activ & psd
    nactiv = activ - psd - nsd_block
    gate = gatpoly & activ
    ngate = gate & nactiv
    pgate = gate & pactiv
    ndiffusion = nactiv - gatpoly
    pdiffusion = pactiv - gatpoly
    substrate = extent.sized(1.0) - nwell
    # The diode's anode layer is drawn from the marker inside the cell, so that the
    # diode is extracted in the cell that holds it and not in the top cell, where
    # the substrate is.
    substrate_anode = diode_marker - nwell
    well_anode = diode_marker & nwell
    substrate_cathode = substrate_anode & ndiffusion
    well_cathode = well_anode & ndiffusion
    well_p_anode = well_anode & pdiffusion
    # N+ and P+ that abut are joined by the salicide, outside SalBlock.
    abutment = (ndiffusion - salblock).edges.and((pdiffusion - salblock).edges).extended(:in => 1.nm, :out => 1.nm)

    # DEVICES
    extract_devices(mos3("sg13_lv_nmos"), { "SD" => ndiffusion, "G" => ngate - thick_oxide, "tG" => gatpoly })
    extract_devices(mos3("sg13_lv_pmos"), { "SD" => pdiffusion, "G" => pgate - thick_oxide, "tG" => gatpoly })
    extract_devices(mos3("sg13_hv_nmos"), { "SD" => ndiffusion, "G" => ngate & thick_oxide, "tG" => gatpoly })
    extract_devices(mos3("sg13_hv_pmos"), { "SD" => pdiffusion, "G" => pgate & thick_oxide, "tG" => gatpoly })
    # A dantenna in NWell is extracted too, with NWell as its anode, for ANT.b.
    extract_devices(diode("dantenna"), { "P" => substrate_anode, "N" => substrate_cathode, "tA" => substrate_anode, "tC" => ndiffusion })
    extract_devices(diode("dantenna_in_nwell"), { "P" => well_anode, "N" => well_cathode, "tA" => well_anode, "tC" => ndiffusion })
    extract_devices(diode("dpantenna"), { "P" => well_p_anode, "N" => well_anode, "tA" => pdiffusion, "tC" => well_anode })

    # CONNECTIONS
    connect(gatpoly, cont)
    connect(ndiffusion, cont)
    connect(pdiffusion, cont)
    connect(ndiffusion, abutment)
    connect(abutment, pdiffusion)
    connect(nwell, ndiffusion)
    connect(substrate, pdiffusion)
    connect(substrate_anode, substrate)
    connect(well_anode, nwell)
    connect(cont, metals[0])
    metals.each_with_index do |metal, index|
      connect(metal, metal_labels[index])
      next if index >= vias.size
      connect(metal, vias[index])
      connect(vias[index], metals[index + 1])
    end

    [self, l2n_data]
  end
end

# JUDGE ONE LAYOUT
def judge(l2n, input_path)
  layout = l2n.internal_layout
  top_circuit = l2n.netlist.circuit_by_cell_index(l2n.internal_top_cell.cell_index)
  flat = FlatNets.new
  raise "ties.lvs: #{input_path}: no circuit for the top cell #{l2n.internal_top_cell.name}" unless top_circuit
  occur(flat, layout, top_circuit, RBA::DCplxTrans.new, {}, nil, true)
  expand_pinless(flat, l2n, top_circuit)

  # NET PROPERTIES
  # A MOS capacitor, source and drain on one net, is no load on its gate.
  gates = Hash.new { |hash, key| hash[key] = [] }
  diffusions = Hash.new { |hash, key| hash[key] = [] }
  mos = flat.devices.select { |occurrence| MOS_CLASSES.include?(occurrence.device.device_class.name) }
  capacitor = lambda do |occurrence|
    source_id, drain_id = occurrence.terminals["S"], occurrence.terminals["D"]
    source_id && drain_id && flat.find(source_id) == flat.find(drain_id)
  end
  mos.each do |occurrence|
    gates[flat.find(occurrence.terminals["G"])] << occurrence if occurrence.terminals["G"] && !capacitor.call(occurrence)
    %w(S D).each { |terminal| diffusions[flat.find(occurrence.terminals[terminal])] << occurrence if occurrence.terminals[terminal] }
  end
  supply = lambda { |id| id && !(flat.names_of(id) & SUPPLIES).empty? }

  # RULES NOT RUN ON THIS LAYOUT
  reasons = NOT_RUN_REASONS.dup
  reasons["TIE.a"] ||= "no MOS device in the layout" if mos.empty?
  unless flat.names.any? { |names| !(names & SUPPLIES).empty? }
    reason = "no net carries a #{SUPPLIES.join(' or ')} label; supply names are matched whole and in upper case"
    %w(TIE.a TIE.b ANT.b).each { |rule| reasons[rule] ||= reason }
  end
  if flat.roles.none? { |role| role.role.start_with?("tie-") }
    reason = "no tie cell in the layout; a tie cell is known by its cell name, so a flattened one is not seen"
    %w(TIE.b TIE.c).each { |rule| reasons[rule] ||= reason }
  end
  top_pin = lambda { |id| id && !(flat.top_names_of(id) - SUPPLIES).empty? }
  net_label = lambda do |id|
    names = id ? flat.names_of(id) : []
    names.empty? ? "an unnamed net" : "net #{names.sort.join(',')}"
  end

  # REPORT
  dbu = layout.dbu
  rdb = RBA::ReportDatabase.new("ties")
  rdb.description = "Connection deck"
  rdb.original_file = input_path.to_s
  top_name = top_circuit.name
  rdb.top_cell_name = top_name
  rdb_top = rdb.create_cell(top_name)
  category = {}
  RULES.each do |name, description|
    category[name] = rdb.create_category(name)
    category[name].description = description
  end
  not_run = rdb.create_category("not run")
  not_run.description = "rules not run on this layout"
  reasons.each do |rule, reason|
    sub = rdb.create_category(not_run, rule)
    sub.description = reason
  end
  not_judged_parent = rdb.create_category("not judged")
  not_judged_parent.description = "what the deck could not judge; each counts as a check not run"
  not_judged = {}
  NOT_JUDGED.each do |name, description|
    not_judged[name] = rdb.create_category(not_judged_parent, name)
    not_judged[name].description = description
  end
  devices_category = rdb.create_category("devices")
  devices_category.description = "devices extracted, by class"
  figures = rdb.create_category("figures")
  figures.description = "least dantenna area in um2"

  add_item = lambda do |target, shapes, words|
    item = rdb.create_item(rdb_top.rdb_id, target.rdb_id)
    shapes.each { |shape| item.add_value(shape) }
    item.add_value(words)
  end

  terminal_shapes = lambda do |occurrence, terminal|
    definition = occurrence.device.device_class.terminal_definitions.find { |item| item.name == terminal }
    net = occurrence.device.net_for_terminal(definition.id)
    reference = net && net.each_terminal.find { |item| item.device.id == occurrence.device.id && item.terminal_id == definition.id }
    next [] unless reference
    l2n.shapes_of_terminal(reference).values.flat_map do |region|
      region.each.map { |polygon| polygon.to_dtype(dbu).transformed(occurrence.trans) }
    end
  end

  # TIE.a
  mos.each do |occurrence|
    break if reasons.key?("TIE.a")
    gate_id = occurrence.terminals["G"]
    next if !supply.call(gate_id) || capacitor.call(occurrence)
    add_item.call(category["TIE.a"], terminal_shapes.call(occurrence, "G"),
                  "#{occurrence.device.device_class.name} in #{occurrence.cell}, gate on #{net_label.call(gate_id)}")
  end

  # TIE CELLS
  unless reasons.key?("TIE.b") && reasons.key?("TIE.c")
    flat.roles.select { |role| role.role.start_with?("tie-") }.each do |tie|
      box = tie.box
      if tie.outputs.empty?
        add_item.call(not_judged["tie output"], [box], "#{tie.name}")
        next
      end
      tie.outputs.uniq { |id| flat.find(id) }.each do |id|
        root = flat.find(id)
        foreign = lambda { |occurrence| !occurrence.role.equal?(tie) }
        reaches_supply = supply.call(id)
        diffusion = diffusions[root].select(&foreign)
        gate = gates[root].select(&foreign)
        if (reaches_supply || !diffusion.empty?) && !reasons.key?("TIE.b")
          what = reaches_supply ? "a supply" : "#{diffusion.size} source or drain terminals"
          add_item.call(category["TIE.b"], [box], "#{tie.name} output on #{net_label.call(id)} reaches #{what}")
        elsif top_pin.call(id)
          add_item.call(not_judged["pin"], [box], "#{tie.name} output on #{net_label.call(id)}")
        elsif gate.empty? && !reasons.key?("TIE.c")
          add_item.call(category["TIE.c"], [box], "#{tie.name} output on #{net_label.call(id)} reaches no gate")
        end
      end
    end
  end
  flat.roles.select { |role| role.role == "tie like" }.each do |cell|
    add_item.call(not_judged["tie role"], [cell.box], cell.name)
  end

  # ANTENNA DIODES
  dantennas = flat.devices.select { |occurrence| DANTENNA_CLASSES.include?(occurrence.device.device_class.name) }
  flat.roles.select { |role| role.role == "antenna" }.each do |cell|
    next if cell.devices.any? { |occurrence| DANTENNA_CLASSES.include?(occurrence.device.device_class.name) }
    add_item.call(not_judged["antenna cell"], [cell.box], cell.name)
  end
  least = nil
  dantennas.each do |occurrence|
    cathode = occurrence.terminals["C"]
    anode = occurrence.terminals["A"]
    shapes = terminal_shapes.call(occurrence, "C")
    where = "dantenna in #{occurrence.cell}"
    if !reasons.key?("ANT.a") && gates[flat.find(cathode)].empty?
      if top_pin.call(cathode)
        add_item.call(not_judged["pin"], shapes, "#{where}, cathode on #{net_label.call(cathode)}")
      else
        add_item.call(category["ANT.a"], shapes, "#{where}, cathode on #{net_label.call(cathode)} reaches no gate")
      end
    end
    unless reasons.key?("ANT.b")
      if occurrence.device.device_class.name == "dantenna_in_nwell"
        add_item.call(category["ANT.b"], shapes, "#{where}, anode is NWell")
      elsif !flat.names_of(anode).include?(GROUND)
        add_item.call(category["ANT.b"], shapes, "#{where}, anode substrate on #{net_label.call(anode)}, not #{GROUND}")
      end
    end
    area = occurrence.device.parameter("A")
    least = area if least.nil? || area < least
    if area < DIODE_AREA_MIN
      add_item.call(category["ANT.c"], shapes, "#{where}, area #{'%.4f' % area} um2")
    end
  end
  if least
    item = rdb.create_item(rdb_top.rdb_id, figures.rdb_id)
    item.add_value(least)
  end

  # DEVICE COUNTS
  counts = Hash.new(0)
  flat.devices.each { |occurrence| counts[occurrence.device.device_class.name] += 1 }
  counts.sort.each do |name, count|
    item = rdb.create_item(rdb_top.rdb_id, devices_category.rdb_id)
    item.add_value(name)
    item.add_value(count.to_f)
  end
  rdb
end

# RUN
gui = RBA::Application.instance && RBA::Application.instance.main_window
run_one = lambda do |input_path, report_path, top_name, netlist_path|
  engine, l2n = extract(input_path, top_name)
  if netlist_path
    writer = RBA::NetlistSpiceWriter.new
    writer.use_net_names = true
    l2n.netlist.write(netlist_path, writer)
  end
  rdb = judge(l2n, input_path)
  rdb.save(report_path) if report_path
  rdb
end
batch_path = variable("batch")
if batch_path
  raise "ties.lvs: pass batch or input, not both" if variable("input") || variable("report")
  raise "ties.lvs: #{batch_path}: no such batch file" unless File.file?(batch_path)
  jobs = []
  File.foreach(batch_path).with_index(1) do |line, number|
    next if line.strip.empty?
    fields = line.chomp.split("\t", -1)
    unless fields.size.between?(2, 4) && !fields[0].strip.empty? && !fields[1].strip.empty?
      raise "ties.lvs: #{batch_path}:#{number}: needs input, report, and an optional top cell and netlist, separated by tabs"
    end
    optional = fields[2, 2].map { |field| field.to_s.strip.empty? ? nil : field.strip }
    jobs << [fields[0], fields[1], *optional]
  end
  raise "ties.lvs: #{batch_path}: no layout" if jobs.empty?
  failed = 0
  jobs.each do |input_path, report_path, top_name, netlist_path|
    begin
      run_one.call(input_path, report_path, top_name, netlist_path)
    rescue => error
      # Name the layout as input:topcell, since one GDS may give several jobs.
      message = error.message.lines.first.to_s.strip.delete_prefix("ties.lvs: #{input_path}: ")
      name = top_name ? "#{input_path}:#{top_name}" : input_path
      $stderr.puts "ERROR: ties.lvs: #{name}: #{message}"
      failed += 1
    end
  end
  raise "ties.lvs: #{failed} of #{jobs.size} layouts failed" if failed > 0
else
  input_path = variable("input")
  report_path = variable("report")
  raise "ties.lvs: input is not set (pass -rd input=FILE)" unless input_path || gui
  raise "ties.lvs: report is not set (pass -rd report=FILE.lyrdb)" unless report_path || gui
  rdb = run_one.call(input_path, report_path, variable("topcell"), variable("netlist"))
  if gui
    view = RBA::LayoutView.current
    view.show_rdb(view.add_rdb(rdb), view.active_cellview_index) if view
  end
end
