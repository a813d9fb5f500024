# ------------------------------------------------------------------------------
# inductor_sizes.lvs    spiral sizes read from the drawn TopMetal2
# ------------------------------------------------------------------------------
# Included into a copy of the kit's sg13g2.lvs right after its custom classes,
# so the classes below are reopened before any device is read or extracted.
#
# Every size is read on TopMetal2 inside the IND marker, on a horizontal cut
# through the marker's centre. The cut crosses each turn twice, once on the
# left flat and once on the right one, away from the crossings and the leads.
#
#   w     mean length of the cut's pieces, one per turn and side
#   s     mean gap between neighbouring pieces on one side; with one turn there
#         is no such gap, and s is the opening between the two ends of the turn
#   d     inner diameter, the gap between the innermost left and right pieces,
#         which for a uniform winding is outer - 2 (n - 1) s - 2 n w as the
#         kit defines it
#   nr_r  pieces right of the centre, which must equal those left of it
#
# The widths, and the gaps, must agree with each other within SPIRAL_SPREAD of
# their mean. A size that cannot be read that way is set to 0 and logged as an
# error, so the comparison fails instead of passing on a guess.

SPIRAL_MODELS    = %w[inductor2 inductor3].freeze
SPIRAL_TOLERANCE = 0.01
SPIRAL_SPREAD    = 0.01

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
# The simulation netlist calls the spiral as a subcircuit (XL1 ... inductor3),
# which the kit's reader leaves out of the schematic. Such calls are read as
# the device instead.
class CustomReader
  alias_method :kit_element, :element

  def wants_subcircuit(name)
    SPIRAL_MODELS.include?(name.to_s.downcase)
  end

  def element(circuit, ele, name, model, value, nets, params)
    if ele == 'X' && SPIRAL_MODELS.include?(model.to_s.downcase)
      process_device('L', circuit, name, model.to_s.downcase, nets, params)
      return true
    end
    kit_element(circuit, ele, name, model, value, nets, params)
  end
end

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
# Relative tolerance of w, s, d and nr_r, taken by KLayout against the mean
# of the two values compared.
class DeviceCustomInd
  alias_method :kit_initialize, :initialize

  def initialize(name, num)
    kit_initialize(name, num)
    sizes = %w[w s d nr_r].map do |key|
      RBA::EqualDeviceParameters.new(parameter_id(key), 0.0, SPIRAL_TOLERANCE)
    end
    self.equal_parameters = sizes.reduce(:+)
  end
end

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
class GeneralNTerminalExtractor
  def calc_ind_params(_dev, _ports, meas_mk, _dev_mk, region)
    metal = meas_mk.merged & RBA::Region.new(region)
    frame = region.bbox
    centre = frame.center

    # pieces of the centre cut, left and right
    pieces = spiral_cut(metal, frame.left, centre.y, frame.right, centre.y)
    left = pieces.select { |_, high| high <= centre.x }
    right = pieces.select { |low, _| low >= centre.x }
    turns = right.size
    if turns.zero? || left.size != turns || left.size + right.size != pieces.size
      spiral_error("#{pieces.size} TopMetal2 pieces on the centre cut, " \
                   "#{left.size} left and #{right.size} right of the centre")
      return [0, 0, 0, 0]
    end

    # width
    width = spiral_mean('width', pieces.map { |low, high| high - low })

    # space
    if turns == 1
      space = spiral_opening(metal, frame, centre, left[0], right[0])
    else
      gaps = [left, right].flat_map do |side|
        side.each_cons(2).map { |inner, outer| outer[0] - inner[1] }
      end
      space = spiral_mean('space', gaps)
    end

    # inner diameter
    diameter = right[0][0] - left[-1][1]

    $logger.info(format('%s at (%.3f, %.3f): w %.3f s %.3f d %.3f nr_r %d (um)', name,
                        centre.x * $unit, centre.y * $unit, width * $unit, space * $unit,
                        diameter * $unit, turns))
    [width, space, diameter, turns]
  end

  private

  # [low, high] x spans of the metal on a straight cut, or y spans on a
  # vertical one, sorted
  def spiral_cut(metal, x1, y1, x2, y2)
    cut = RBA::Edges.new(RBA::Edge.new(x1, y1, x2, y2))
    vertical = x1 == x2
    spans = []
    (cut & metal).merged.each do |edge|
      spans << (vertical ? [edge.y1, edge.y2] : [edge.x1, edge.x2]).minmax
    end
    spans.sort
  end

  def spiral_mean(what, values)
    mean = values.sum.to_f / values.size
    spread = values.max - values.min
    if mean <= 0 || spread > SPIRAL_SPREAD * mean
      spiral_error("#{what}s #{values.map { |value| value * $unit }.inspect} um differ by " \
                   "more than #{(SPIRAL_SPREAD * 100).round(3)}% of their mean")
      return 0
    end
    mean
  end

  # One turn has no space between turns. Its opening is found on the top and
  # bottom flats, each cut along its middle, and exactly one of them must be
  # open.
  def spiral_opening(metal, frame, centre, left, right)
    width = ((left[1] - left[0]) + (right[1] - right[0])) / 2.0
    inner = right[0] - left[1]
    # An eighth of the inner diameter off the axis keeps the probe clear of
    # the centre tap and the leads, and inside the straight part of the flats.
    probe = (centre.x + inner / 8.0).round
    flats = spiral_cut(metal, probe, frame.bottom, probe, frame.top)
    openings = flats.filter_map do |low, high|
      middle = ((low + high) / 2.0).round
      spans = spiral_cut(metal, frame.left, middle, frame.right, middle)
      next nil if spans.size < 2

      spans.each_cons(2).map { |first, second| second[0] - first[1] }
    end
    if flats.size != 2 || openings.size != 1 || openings[0].size != 1 ||
       flats.any? { |low, high| (high - low - width).abs > SPIRAL_SPREAD * width }
      spiral_error("no single opening found on the flats of a one-turn spiral")
      return 0
    end
    openings[0][0]
  end

  def spiral_error(text)
    $logger.error("ERROR : #{name} sizes unreadable: #{text}")
  end
end
