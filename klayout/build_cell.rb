# encoding: utf-8
# Build one Nicel cell from a job file written by nicel.synth (netlist + rules + template).
#   klayout -zz -r klayout/build_cell.rb -rd job=build/x.job.json -rd out=build/x.gds
# Exit code 1 with one line "nicel: <where>: <why>" on any error; nothing is written then.

require "json"
require_relative "nicel/wire"

begin
  job = JSON.parse(File.read($job))
  r = Nicel::Rules.new(job["rules"], job["rules_file"])
  tpl = job["template"]
  layout = RBA::Layout.new
  layout.dbu = 0.001
  layout.technology_name = "sg13g2"
  top = layout.create_cell(job["cell"])
  devs = job["devices"].map do |d|
    begin
      Nicel::Devices.build(layout, d, r)
    rescue Nicel::BuildError, KeyError => e
      raise Nicel::BuildError, "#{d['where']}: #{e.message}"
    end
  end
  placed, width = Nicel::Place.row(devs, job["pairs"], tpl, r)
  cv = Nicel::Canvas.new(layout, top)
  placed.each { |p| top.insert(RBA::DCellInstArray.new(p.dev.cell.cell_index, p.trans)) }
  Nicel::Wire.frame(cv, tpl, width)
  net_pairs = job["net_pairs"] # same terminal of a matched pair: adjacent tracks (nicel.synth)
  tracks = Nicel::Wire.route(cv, placed, tpl, r, job["ports"], net_pairs)
  layout.write($out)
  File.write($out + ".json", JSON.pretty_generate({
    "cell" => job["cell"], "width" => width, "height" => tpl["site"]["height"],
    "devices" => placed.map { |p| { "name" => p.dev.name, "type" => p.dev.type, "trans" => p.trans.to_s } },
    "tracks" => tracks }))
rescue Nicel::BuildError => e
  $stderr.puts "nicel: #{job && job['netlist']}: #{e.message}"
  exit 1
end
