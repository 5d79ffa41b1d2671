# ----------------------------------------------------------------------------
# decks.py: Jinja2 environment of the SPICE deck templates
# ----------------------------------------------------------------------------

import functools

import jinja2


@functools.cache
def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.PackageLoader("siqra", "decks"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
    )
