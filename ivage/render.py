"""Jinja2 templates under ivage/templates."""
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(name, **context):
    return _environment.get_template(name).render(**context)
