"""Our own Liberty: the kit's header values, our measured tables."""

from dataclasses import dataclass, field


def quote(value):
    return f'"{value}"'


def number(value):
    return f"{value:.10g}"


def numbers(values):
    return quote(", ".join(number(v) for v in values))


@dataclass
class TimingArc:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict
    when: str = None


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    timings: list = field(default_factory=list)
    max_transition: float = None
    attributes: dict = field(default_factory=dict)


@dataclass
class ConstraintGroup:
    related_pin: str
    timing_type: str
    tables: dict
    when: str = None


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass
class InputPin:
    name: str
    clock: bool
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float
    attributes: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class CellModel:
    name: str
    area: float
    pg_pins: dict
    sequential: object
    inputs: list
    outputs: list
    power_pin: str
    ground_pin: str
    attributes: dict = field(default_factory=dict)
    internal_pins: dict = field(default_factory=dict)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, table):
        self.open(f"{name} ({quote(template)})")
        for position, index in enumerate(table.indices, 1):
            self.line(f"index_{position} ({numbers(index)});")
        values = table.values if table.values.ndim > 1 else table.values[None, :]
        rows = [numbers(row) for row in values]
        self.line("values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for k, row in enumerate(rows[1:], 1):
            self.line("    " + row + (", \\" if k < len(rows) - 1 else ");"))
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def write_library(name, header, cells, note):
    """Liberty text; header values come from the kit's header, cells from our runs."""
    out = Writer()
    out.line(f"/* {note} */")
    out.open(f"library ({quote(name)})")
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup")
    for unit in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                 "leakage_power_unit"):
        out.attribute(unit, quote(header.units[unit]))
    value, unit = header.units["capacitive_load_unit"]
    out.line(f"capacitive_load_unit ({value}, {quote(unit)});")
    for key in sorted(header.thresholds):
        out.attribute(key, number(header.thresholds[key]))
    for key in ("nom_process", "nom_temperature", "nom_voltage", "slew_derate_from_library"):
        out.attribute(key, number(header.nominal[key]))
    conditions = header.operating_conditions
    out.open(f"operating_conditions ({quote(conditions.name)})")
    out.attribute("voltage", number(conditions.voltage))
    out.attribute("process", number(conditions.process))
    out.attribute("temperature", number(conditions.temperature))
    if conditions.tree_type:
        out.attribute("tree_type", quote(conditions.tree_type))
    out.close()
    out.attribute("default_operating_conditions", quote(conditions.name))
    for pg_name, volts in header.voltage_map.items():
        out.line(f"voltage_map ({pg_name}, {number(volts)});")

    used = {}
    for cell in cells:
        for pin in cell.inputs:
            for group in pin.constraints:
                for table in group.tables.values():
                    known = used.setdefault(table.template, table.variables)
                    if known != table.variables:
                        raise ValueError(f"template {table.template}: variables {table.variables} "
                                         f"and {known}")
    for template, variables in sorted(used.items()):
        out.open(f"lu_table_template ({quote(template)})")
        for position, variable in enumerate(variables, 1):
            out.attribute(f"variable_{position}", variable)
        for position in range(1, len(variables) + 1):
            out.line(f'index_{position} ("1, 2");')
        out.close()
    out.open('lu_table_template ("delay_template")')
    out.attribute("variable_1", "input_net_transition")
    out.attribute("variable_2", "total_output_net_capacitance")
    out.line('index_1 ("1, 2");')
    out.line('index_2 ("1, 2");')
    out.close()
    waveform = header.driver_waveform
    out.open(f"lu_table_template ({quote(waveform.template)})")
    for position, variable in enumerate(waveform.variables, 1):
        out.attribute(f"variable_{position}", variable)
    for position, index in enumerate(waveform.indices, 1):
        out.line(f"index_{position} ({numbers(index)});")
    out.close()
    out.open(f"normalized_driver_waveform ({quote(waveform.template)})")
    if header.driver_waveform_name:
        out.attribute("driver_waveform_name", quote(header.driver_waveform_name))
    for position, index in enumerate(waveform.indices, 1):
        out.line(f"index_{position} ({numbers(index)});")
    rows = [numbers(row) for row in waveform.values]
    out.line("values (" + ", \\\n".join(("    " * (out.depth + 1) if k else "") + row
                                        for k, row in enumerate(rows)) + ");")
    out.close()

    for cell in cells:
        write_cell(out, cell, header)
    out.close()
    return out.text()


def write_cell(out, cell, header):
    out.open(f"cell ({quote(cell.name)})")
    out.attribute("area", number(cell.area))
    for key, value in cell.attributes.items():
        out.attribute(key, quote(value))
    if header.driver_waveform_name:
        out.attribute("driver_waveform_rise", quote(header.driver_waveform_name))
        out.attribute("driver_waveform_fall", quote(header.driver_waveform_name))
    for pg_name, pg in cell.pg_pins.items():
        out.open(f"pg_pin ({quote(pg_name)})")
        out.attribute("pg_type", pg["pg_type"])
        out.attribute("voltage_name", quote(pg["voltage_name"]))
        out.close()
    sequential = cell.sequential
    out.open(f"{sequential.kind} ({', '.join(quote(v) for v in sequential.variables)})")
    for key, value in sequential.attributes.items():
        out.attribute(key, quote(value))
    out.close()
    for pin in cell.inputs:
        out.open(f"pin ({quote(pin.name)})")
        out.attribute("direction", "input")
        if pin.clock:
            out.attribute("clock", "true")
        for key, value in pin.attributes.items():
            out.attribute(key, quote(value))
        out.attribute("capacitance", number(pin.capacitance))
        out.attribute("rise_capacitance", number(pin.rise_capacitance))
        out.attribute("fall_capacitance", number(pin.fall_capacitance))
        out.attribute("max_transition", number(pin.max_transition))
        out.attribute("related_power_pin", quote(cell.power_pin))
        out.attribute("related_ground_pin", quote(cell.ground_pin))
        for group in pin.constraints:
            out.open("timing ()")
            out.attribute("related_pin", quote(group.related_pin))
            out.attribute("timing_type", group.timing_type)
            if group.when:
                out.attribute("when", quote(group.when))
            for table_name in CONSTRAINT_TABLES:
                if table_name in group.tables:
                    table = group.tables[table_name]
                    out.table(table_name, table.template, table)
            out.close()
        out.close()
    for pin in cell.outputs:
        out.open(f"pin ({quote(pin.name)})")
        out.attribute("direction", "output")
        if pin.function:
            out.attribute("function", quote(pin.function))
        for key, value in pin.attributes.items():
            out.attribute(key, quote(value))
        out.attribute("max_capacitance", number(pin.max_capacitance))
        if pin.max_transition is not None:
            out.attribute("max_transition", number(pin.max_transition))
        out.attribute("related_power_pin", quote(cell.power_pin))
        out.attribute("related_ground_pin", quote(cell.ground_pin))
        for arc in pin.timings:
            out.open("timing ()")
            out.attribute("related_pin", quote(arc.related_pin))
            out.attribute("timing_type", arc.timing_type)
            if arc.timing_sense:
                out.attribute("timing_sense", arc.timing_sense)
            if arc.when:
                out.attribute("when", quote(arc.when))
            for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if table_name in arc.tables:
                    out.table(table_name, "delay_template", arc.tables[table_name])
            out.close()
        out.close()
    for name, attributes in cell.internal_pins.items():
        out.open(f"pin ({quote(name)})")
        out.attribute("direction", "internal")
        for key, value in attributes.items():
            out.attribute(key, quote(value))
        out.close()
    out.close()
