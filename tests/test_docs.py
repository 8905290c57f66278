from pathlib import Path

import docutils.core
import docutils.utils
import pytest

DOCS = sorted(Path("doc").glob("*.rst"))


@pytest.mark.parametrize("path", DOCS, ids=[path.name for path in DOCS])
def test_document_parses_clean(path):
    messages = []
    settings = {"report_level": docutils.utils.Reporter.INFO_LEVEL, "halt_level": 5,
                "warning_stream": False}
    document = docutils.core.publish_doctree(path.read_text(), source_path=str(path),
                                             settings_overrides=settings)
    for node in document.findall(docutils.nodes.system_message):
        if node["level"] >= docutils.utils.Reporter.WARNING_LEVEL:
            messages.append(node.astext())
    assert not messages, messages


def test_every_document_is_found():
    assert {"design_review.rst"} <= {path.name for path in DOCS}
